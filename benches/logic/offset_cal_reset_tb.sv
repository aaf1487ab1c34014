// ============================================================================
// offset_cal_reset_tb.sv  Unknown outputs of offset_cal after reset
// ============================================================================

`timescale 1ns / 1ps

// One copy of offset_cal from an unknown state, released first by rst_n
// alone (BY_PD = 0) or by pd alone (BY_PD = 1)
module offset_cal_reset_run #(
    parameter bit BY_PD = 1'b0
) (
    input logic clk
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real RESET_START = 3.0;
    localparam real SAMPLE_NS   = 0.1;
    localparam real DRIVE_NS    = 1.0;

    localparam int RESET_DONE = 28;
    localparam int WAKE_DONE  = 48;
    localparam int RUN_EDGES  = 51;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    // Every input starts unknown
    logic       rst_n;
    logic       pd;
    logic       comp;
    logic [5:0] code;
    logic       en;
    logic       done;

    offset_cal dut (
        .clk  (clk),
        .rst_n(rst_n),
        .pd   (pd),
        .comp (comp),
        .code (code),
        .en   (en),
        .done (done)
    );

    // ------------------------------------------------------------------------
    // comp: 0, 1 and X in turn while EN is low, a pattern while it is high
    // ------------------------------------------------------------------------

    int drive_step = 0;

    always @(clk) begin
        #(DRIVE_NS);
        if (en === 1'b1)
            comp = drive_step % 5 < 2;
        else
            case (drive_step % 3)
                0:       comp = 1'b0;
                1:       comp = 1'b1;
                default: comp = 1'bx;
            endcase
        drive_step++;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs at every clock edge once the first reset is released
    // ------------------------------------------------------------------------

    bit watching = 1'b0;
    int unknown  = 0;
    int samples  = 0;

    task automatic sample(input string name, input logic [5:0] value);
        samples++;
        if ((^value) === 1'bx) begin
            unknown++;
            $display("UNKNOWN %s %s %b at %0.1f ns", BY_PD ? "pd run" : "rst_n run", name, value,
                     $realtime);
        end
    endtask

    always @(clk) begin
        if (watching) begin
            #(SAMPLE_NS);
            sample("code", code);
            sample("en", {5'b0, en});
            sample("done", {5'b0, done});
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;
    bit finished = 1'b0;

    // DONE must rise on its edge, or the run did not cover a whole search
    task automatic run_search(input string label, input int done_edge);
        bit seen = 1'b0;

        for (int n = 1; n <= RUN_EDGES; n++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            if (n == done_edge && done === 1'b1)
                seen = 1'b1;
        end
        checks++;
        if (!seen) begin
            failures++;
            $display("FAIL %s, %s: DONE not high at edge %0d", BY_PD ? "pd run" : "rst_n run",
                     label, done_edge);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #(RESET_START);
        if (BY_PD) begin
            rst_n = 1'b1;
            pd    = 1'b1;
        end else begin
            rst_n = 1'b0;
            pd    = 1'b0;
        end
        repeat (5) @(posedge clk);

        // First release on a falling edge
        @(negedge clk);
        if (BY_PD)
            pd = 1'b0;
        else
            rst_n = 1'b1;
        watching = 1'b1;
        run_search("first release on a falling edge", BY_PD ? WAKE_DONE : RESET_DONE);

        // rst_n asserted and released between edges
        #(2.7);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(3.1);
        rst_n = 1'b1;
        run_search("rst_n released between edges", RESET_DONE);

        // pd asserted and released between edges
        #(2.7);
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #(6.2);
        pd = 1'b0;
        run_search("pd released between edges", WAKE_DONE);

        finished = 1'b1;
    end

endmodule

module offset_cal_reset_tb;

    localparam real PERIOD_NS   = 10.0;
    localparam real CLOCK_START = 12.0;
    localparam int  EDGE_LIMIT  = 1000;

    // ------------------------------------------------------------------------
    // Clock, unknown until it starts
    // ------------------------------------------------------------------------

    logic clk;

    initial begin
        #(CLOCK_START);
        clk = 1'b0;
        forever #(PERIOD_NS / 2.0) clk = !clk;
    end

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > EDGE_LIMIT)
            $fatal(1, "edge limit of %0d reached", EDGE_LIMIT);
    end

    // ------------------------------------------------------------------------
    // Runs released by rst_n and by pd
    // ------------------------------------------------------------------------

    offset_cal_reset_run #(.BY_PD(1'b0)) by_reset (.clk(clk));
    offset_cal_reset_run #(.BY_PD(1'b1)) by_power_down (.clk(clk));

    initial begin
        wait (by_reset.finished && by_power_down.finished);
        $display("offset_cal_reset_tb summary: unknown_outputs %0d of %0d samples, failures %0d of %0d checks",
                 by_reset.unknown + by_power_down.unknown, by_reset.samples + by_power_down.samples,
                 by_reset.failures + by_power_down.failures, by_reset.checks + by_power_down.checks);
        $finish;
    end

endmodule
