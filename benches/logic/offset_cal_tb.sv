// ============================================================================
// offset_cal_tb.sv      Self-checking bench of offset_cal
// ============================================================================

`timescale 1ns / 1ps

module offset_cal_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS   = 10.0;
    localparam real CHECK_NS    = 0.5;
    localparam real DECISION_NS = 1.0;
    localparam real SETTLED_NS  = 4.5;
    localparam real LATE_NS     = 6.0;
    localparam real LSB_UA      = 0.25;
    localparam real PD_UA       = 7.0;

    localparam logic [5:0] RESET_CODE = 6'd28;

    // EN rises on this rising edge after rst_n, or after PD, is released
    localparam int RESET_EN_EDGE = 16;
    localparam int WAKE_EN_EDGE  = 36;
    localparam int TRIAL_EDGES   = 12;
    localparam int DONE_EDGE     = RESET_EN_EDGE + TRIAL_EDGES;
    localparam int WAKE_DONE     = WAKE_EN_EDGE + TRIAL_EDGES;
    localparam int HOLD_EDGES    = 8;
    localparam int PD_EDGES      = 4;
    localparam int EDGE_LIMIT    = 200000;

    localparam int SETTLED  = 0;
    localparam int LATE     = 1;
    localparam int CONTRARY = 2;

    // ------------------------------------------------------------------------
    // Known misses of the RTL
    // ------------------------------------------------------------------------
    // None. Every check below passes on rtl/offset_cal.sv.

    // ------------------------------------------------------------------------
    // Clock and device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       comp;
    logic [5:0] code;
    logic       en;
    logic       done;

    always #(PERIOD_NS / 2.0) clk = !clk;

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
    // DAC, chain and comparator
    // ------------------------------------------------------------------------

    real        offset_ua      = 0.0;
    real        settle_ns      = SETTLED_NS;
    bit         contrary_first = 1'b0;
    bit         fresh          = 1'b0;
    logic [5:0] dac_code;
    logic       dac_done;
    logic       comp_model     = 1'b0;
    logic       comp_forced    = 1'b0;
    bit         force_comp     = 1'b0;

    // Every code change reaches the chain one settling time later, so a
    // late change leaves the old code in front of the first decision.
    always @(code) dac_code <= #(settle_ns) code;
    always @(done) dac_done <= #(settle_ns) done;
    always @(code) fresh = 1'b1;

    function automatic real dac_ua();
        return dac_code * LSB_UA + (dac_done === 1'b1 ? LSB_UA / 2.0 : 0.0);
    endfunction

    always @(negedge clk) begin
        if (en === 1'b1) begin
            logic sign;
            sign = (PD_UA + offset_ua - dac_ua()) > 0.0;
            if (fresh && contrary_first)
                sign = !sign;
            fresh = 1'b0;
            comp_model <= #(DECISION_NS) sign;
        end
    end

    assign comp = force_comp ? comp_forced : comp_model;

    // ------------------------------------------------------------------------
    // Edge limit
    // ------------------------------------------------------------------------

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > EDGE_LIMIT)
            $fatal(1, "edge limit of %0d reached", EDGE_LIMIT);
    end

    // ------------------------------------------------------------------------
    // References
    // ------------------------------------------------------------------------

    // Outputs after the given rising edge since the release
    task automatic expect_at(input int n, input real input_ua, input int en_edge,
                             output logic [5:0] want_code,
                             output logic want_en, output logic want_done);
        int decisions;
        int bit_index;

        if (n < en_edge) begin
            want_code = RESET_CODE;
            want_en   = 1'b0;
            want_done = 1'b0;
            return;
        end

        decisions = (n - en_edge) / 2;
        if (decisions > 6)
            decisions = 6;

        want_code = 6'b100000;
        for (int trial = 0; trial < decisions; trial++) begin
            bit_index = 5 - trial;
            if (!(input_ua > want_code * LSB_UA))
                want_code[bit_index] = 1'b0;
            if (bit_index > 0)
                want_code[bit_index - 1] = 1'b1;
        end
        want_en   = decisions < 6;
        want_done = decisions == 6;
    endtask

    function automatic int final_code(input real input_ua);
        int result;
        result = $rtoi($floor(input_ua / LSB_UA));
        if (result < 0)
            result = 0;
        if (result > 63)
            result = 63;
        return result;
    endfunction

    function automatic string mode_name(input int mode);
        case (mode)
            SETTLED: return "settled";
            LATE:    return "late";
            default: return "contrary";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    task automatic check_outputs(input string label, input string moment,
                                 input logic [5:0] want_code,
                                 input logic want_en, input logic want_done);
        checks++;
        if (code !== want_code || en !== want_en || done !== want_done)
            fail($sformatf("%s, %s: code %0d en %b done %b, expected code %0d en %b done %b",
                           label, moment, code, en, done, want_code, want_en, want_done));
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic prepare(input real input_ua, input int mode);
        offset_ua      = input_ua - PD_UA;
        settle_ns      = mode == LATE ? LATE_NS : SETTLED_NS;
        contrary_first = mode == CONTRARY;
        force_comp     = 1'b0;
    endtask

    // rst_n is low on entry and rises on a falling edge
    task automatic start(input real input_ua, input int mode);
        prepare(input_ua, mode);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // pd is high on entry and falls on a falling edge, or the given time
    // after a rising edge
    task automatic wake(input real input_ua, input int mode, input real delay_ns);
        prepare(input_ua, mode);
        if (delay_ns < 0.0)
            @(negedge clk);
        else begin
            @(posedge clk);
            #(delay_ns);
        end
        pd = 1'b0;
    endtask

    // Outputs and the kept bit at each rising edge up to the last one given
    task automatic follow(input string label, input real input_ua, input int en_edge,
                          input int last_edge);
        logic [5:0] want_code;
        logic       want_en;
        logic       want_done;
        logic       comp_read;
        int         bit_index;

        for (int n = 1; n <= last_edge; n++) begin
            @(posedge clk);
            comp_read = comp;
            #(CHECK_NS);
            expect_at(n, input_ua, en_edge, want_code, want_en, want_done);
            check_outputs(label, $sformatf("edge %0d", n), want_code, want_en, want_done);

            if (n >= en_edge + 2 && n <= en_edge + TRIAL_EDGES && (n - en_edge) % 2 == 0) begin
                bit_index = 5 - ((n - en_edge) / 2 - 1);
                checks++;
                if (code[bit_index] !== comp_read)
                    fail($sformatf("%s, edge %0d: bit %0d kept as %b, comp read %b",
                                   label, n, bit_index, code[bit_index], comp_read));
            end
        end
    endtask

    // Final code, and the residual with the half-LSB source on
    task automatic check_result(input string label, input real input_ua);
        real residual_ua;

        checks++;
        if (code !== final_code(input_ua))
            fail($sformatf("%s: final code %0d, expected %0d", label, code, final_code(input_ua)));

        if (input_ua > 0.0 && input_ua < 64.0 * LSB_UA) begin
            #(settle_ns);
            residual_ua = PD_UA + offset_ua - dac_ua();
            checks++;
            if (residual_ua > LSB_UA / 2.0 || residual_ua < -LSB_UA / 2.0)
                fail($sformatf("%s: residual %0.4f uA after DONE", label, residual_ua));
        end
    endtask

    // comp toggles away from the edges while the code is held
    task automatic hold(input string label, input real input_ua);
        logic [5:0] held;

        held       = final_code(input_ua);
        force_comp = 1'b1;
        for (int n = 1; n <= HOLD_EDGES; n++) begin
            @(posedge clk);
            #(CHECK_NS);
            check_outputs(label, $sformatf("hold edge %0d", n), held, 1'b0, 1'b1);
            repeat (3) begin
                #(PERIOD_NS / 4.0) comp_forced = !comp_forced;
            end
        end
        force_comp = 1'b0;
    endtask

    // rst_n falls between edges, the outputs must follow at once
    task automatic reset_now(input string label, input real delay_ns);
        #(delay_ns);
        rst_n = 1'b0;
        #(CHECK_NS);
        check_outputs(label, "at the reset", RESET_CODE, 1'b0, 1'b0);
        @(posedge clk);
        #(CHECK_NS);
        check_outputs(label, "edge in reset", RESET_CODE, 1'b0, 1'b0);
    endtask

    // Outputs held in reset over the given number of rising edges
    task automatic idle(input string label, input string moment, input int edges);
        for (int n = 1; n <= edges; n++) begin
            @(posedge clk);
            #(CHECK_NS);
            check_outputs(label, $sformatf("%s %0d", moment, n), RESET_CODE, 1'b0, 1'b0);
        end
    endtask

    // pd rises between edges, the outputs must follow at once
    task automatic power_down(input string label, input real delay_ns);
        #(delay_ns);
        pd = 1'b1;
        #(CHECK_NS);
        check_outputs(label, "at the power-down", RESET_CODE, 1'b0, 1'b0);
        idle(label, "edge in power-down", PD_EDGES);
    endtask

    // rst_n and pd rise together between edges
    task automatic both_now(input string label);
        #(3.3);
        rst_n = 1'b0;
        pd    = 1'b1;
        #(CHECK_NS);
        check_outputs(label, "at the reset and power-down", RESET_CODE, 1'b0, 1'b0);
        idle(label, "edge in reset and power-down", PD_EDGES);
    endtask

    // ------------------------------------------------------------------------
    // Gated clock in power-down
    // ------------------------------------------------------------------------

    int gated_edges = 0;

    always @(posedge dut.output_clk)
        if (pd === 1'b1)
            gated_edges++;

    always @(posedge dut.control_clk)
        if (pd === 1'b1)
            gated_edges++;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        real   input_ua;
        real   fractions [3];
        int    steps [10];
        real   first_ua;
        real   second_ua;
        string label;

        fractions = '{0.02, 0.5, 0.98};
        steps     = '{-1, 0, 1, 27, 28, 31, 32, 62, 63, 64};
        first_ua  = (13 + 0.3) * LSB_UA;
        second_ua = (44 + 0.6) * LSB_UA;
        rst_n     = 1'b0;
        pd        = 1'b0;
        repeat (2) @(posedge clk);

        // Every threshold from below code 0 to above code 63
        for (int mode = SETTLED; mode <= CONTRARY; mode++) begin
            for (int step = -2; step <= 64; step++) begin
                foreach (fractions[index]) begin
                    input_ua = (step + fractions[index]) * LSB_UA;
                    label    = $sformatf("%s, input %0.4f uA", mode_name(mode), input_ua);
                    start(input_ua, mode);
                    follow(label, input_ua, RESET_EN_EDGE, DONE_EDGE);
                    check_result(label, input_ua);
                    hold(label, input_ua);
                    reset_now(label, 3.3);
                end
            end
        end

        // Reset at each edge of a search, then a fresh search
        for (int mode = SETTLED; mode <= CONTRARY; mode++) begin
            for (int stop = 1; stop <= DONE_EDGE + 2; stop++) begin
                label = $sformatf("%s, reset after edge %0d", mode_name(mode), stop);
                start(first_ua, mode);
                follow(label, first_ua, RESET_EN_EDGE, stop);
                reset_now(label, stop % 2 == 0 ? 3.3 : 7.7);
                label = $sformatf("%s, search after the reset at edge %0d", mode_name(mode), stop);
                start(second_ua, mode);
                follow(label, second_ua, RESET_EN_EDGE, DONE_EDGE);
                check_result(label, second_ua);
                reset_now(label, 3.3);
            end
        end

        // Power-down at each edge of a search, then a search after it
        for (int mode = SETTLED; mode <= CONTRARY; mode++) begin
            for (int stop = 1; stop <= DONE_EDGE + 2; stop++) begin
                label = $sformatf("%s, power-down after edge %0d", mode_name(mode), stop);
                start(first_ua, mode);
                follow(label, first_ua, RESET_EN_EDGE, stop);
                power_down(label, stop % 2 == 0 ? 3.3 : 7.7);
                label = $sformatf("%s, search after the power-down at edge %0d", mode_name(mode), stop);
                wake(second_ua, mode, stop % 3 == 0 ? -1.0 : (stop % 3 == 1 ? 2.2 : 6.6));
                follow(label, second_ua, WAKE_EN_EDGE, WAKE_DONE);
                check_result(label, second_ua);
                reset_now(label, 3.3);
            end
        end

        // Thresholds after a power-down, rst_n released first
        for (int mode = SETTLED; mode <= CONTRARY; mode++) begin
            foreach (steps[index]) begin
                input_ua = (steps[index] + 0.5) * LSB_UA;
                label    = $sformatf("%s, input %0.4f uA after a power-down", mode_name(mode), input_ua);
                #(2.1);
                pd = 1'b1;
                @(negedge clk);
                rst_n = 1'b1;
                idle(label, "edge in power-down after rst_n", PD_EDGES);
                wake(input_ua, mode, -1.0);
                follow(label, input_ua, WAKE_EN_EDGE, WAKE_DONE);
                check_result(label, input_ua);
                hold(label, input_ua);
                reset_now(label, 3.3);
            end
        end

        // rst_n and pd released together
        label = "rst_n and pd released together";
        start(first_ua, SETTLED);
        follow(label, first_ua, RESET_EN_EDGE, 21);
        both_now(label);
        prepare(second_ua, SETTLED);
        @(posedge clk);
        #(6.6);
        rst_n = 1'b1;
        pd    = 1'b0;
        follow(label, second_ua, WAKE_EN_EDGE, WAKE_DONE);
        check_result(label, second_ua);
        reset_now(label, 3.3);

        // A clock edge that finds rst_n low after pd falls gives the wait
        // after rst_n
        label = "pd released over an edge before rst_n";
        start(first_ua, SETTLED);
        follow(label, first_ua, RESET_EN_EDGE, 23);
        both_now(label);
        @(negedge clk);
        pd = 1'b0;
        idle(label, "edge in reset after the power-down", 2);
        start(second_ua, SETTLED);
        follow(label, second_ua, RESET_EN_EDGE, DONE_EDGE);
        check_result(label, second_ua);
        reset_now(label, 3.3);

        label = "pd released just before rst_n";
        start(first_ua, SETTLED);
        follow(label, first_ua, RESET_EN_EDGE, 9);
        both_now(label);
        prepare(second_ua, SETTLED);
        @(negedge clk);
        pd = 1'b0;
        #(3.0);
        rst_n = 1'b1;
        follow(label, second_ua, WAKE_EN_EDGE, WAKE_DONE);
        check_result(label, second_ua);

        // pd pulse between edges while the code is held
        label = "pd pulse between edges";
        prepare(first_ua, SETTLED);
        @(posedge clk);
        #(1.0);
        pd = 1'b1;
        #(CHECK_NS);
        check_outputs(label, "in the pulse", RESET_CODE, 1'b0, 1'b0);
        #(2.0);
        pd = 1'b0;
        follow(label, first_ua, WAKE_EN_EDGE, WAKE_DONE);
        check_result(label, first_ua);

        // rst_n pulse between edges after a search that followed pd
        label = "rst_n pulse between edges after a power-down search";
        prepare(second_ua, SETTLED);
        @(posedge clk);
        #(1.0);
        rst_n = 1'b0;
        #(CHECK_NS);
        check_outputs(label, "in the pulse", RESET_CODE, 1'b0, 1'b0);
        #(2.0);
        rst_n = 1'b1;
        follow(label, second_ua, RESET_EN_EDGE, DONE_EDGE);
        check_result(label, second_ua);

        // rst_n pulses in the wait after pd, without and with an edge
        label = "rst_n pulse between edges in the wait after pd";
        #(2.1);
        pd = 1'b1;
        prepare(first_ua, SETTLED);
        wake(first_ua, SETTLED, -1.0);
        follow(label, first_ua, WAKE_EN_EDGE, 10);
        #(1.0);
        rst_n = 1'b0;
        #(2.0);
        rst_n = 1'b1;
        follow(label, first_ua, WAKE_EN_EDGE, WAKE_DONE);
        check_result(label, first_ua);

        label = "rst_n over an edge in the wait after pd";
        #(2.1);
        pd = 1'b1;
        wake(second_ua, SETTLED, 2.2);
        follow(label, second_ua, WAKE_EN_EDGE, 10);
        reset_now(label, 3.3);
        start(second_ua, SETTLED);
        follow(label, second_ua, RESET_EN_EDGE, DONE_EDGE);
        check_result(label, second_ua);

        checks++;
        if (gated_edges != 0)
            fail($sformatf("%0d rising edges of the gated clocks while pd was high", gated_edges));

        $display("offset_cal_tb summary: failures %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
