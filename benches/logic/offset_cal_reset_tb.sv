// ============================================================================
// offset_cal_reset_tb.sv  Unknown outputs of offset_cal after reset
// ============================================================================

`timescale 1ns / 1ps

module offset_cal_reset_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS   = 10.0;
    localparam real CLOCK_START = 12.0;
    localparam real RESET_START = 3.0;
    localparam real SAMPLE_NS   = 0.1;
    localparam real DRIVE_NS    = 1.0;

    localparam int DONE_EDGE  = 28;
    localparam int RUN_EDGES  = 45;
    localparam int EDGE_LIMIT = 1000;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    // Every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       comp;
    logic [5:0] code;
    logic       en;
    logic       done;

    offset_cal dut (
        .clk  (clk),
        .rst_n(rst_n),
        .comp (comp),
        .code (code),
        .en   (en),
        .done (done)
    );

    // ------------------------------------------------------------------------
    // Clock, unknown until it starts
    // ------------------------------------------------------------------------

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
    // Unknown outputs at every clock edge once rst_n has risen
    // ------------------------------------------------------------------------

    bit watching = 1'b0;
    int unknown  = 0;
    int samples  = 0;

    task automatic sample(input string name, input logic [5:0] value);
        samples++;
        if ((^value) === 1'bx) begin
            unknown++;
            $display("UNKNOWN %s %b at %0.1f ns", name, value, $realtime);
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

    // DONE must rise on its edge, or the run did not cover a whole search
    task automatic run_search(input string label);
        bit seen = 1'b0;

        for (int n = 1; n <= RUN_EDGES; n++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            if (n == DONE_EDGE && done === 1'b1)
                seen = 1'b1;
        end
        checks++;
        if (!seen) begin
            failures++;
            $display("FAIL %s: DONE not high at edge %0d", label, DONE_EDGE);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #(RESET_START);
        rst_n = 1'b0;
        repeat (5) @(posedge clk);

        // Release on a falling edge
        @(negedge clk);
        rst_n    = 1'b1;
        watching = 1'b1;
        run_search("release on a falling edge");

        // Assert and release between edges
        #(2.7);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(3.1);
        rst_n = 1'b1;
        run_search("release between edges");

        $display("offset_cal_reset_tb summary: unknown_outputs %0d of %0d samples, failures %0d of %0d checks",
                 unknown, samples, failures, checks);
        $finish;
    end

endmodule
