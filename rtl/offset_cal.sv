// ============================================================================
// offset_cal.sv         Start-up offset search for the receiver
// ============================================================================

`timescale 1ns / 1ps

module offset_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic [5:0] code,
    output logic       en,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'd28;
    localparam int         RESET_WAIT = 16;

    // Cycles from PD falling to the first trial. PB and the DAC's rail VQ
    // restart from VDD after power-down, and the DAC units' V_SG needs about
    // 320 ns to settle at ss_cold.
    localparam int         WAKE_WAIT  = 36;

    localparam int         COUNT_BITS = $clog2(WAKE_WAIT);

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        DECIDE,
        HOLD
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] last_count;
    logic [2:0]            position;
    logic                  output_clk;
    logic                  control_clk;
    logic                  reset_n;
    logic                  long_wait;
    logic                  start;

    // Clock gate, off in power-down
    // The gate drives CODE, EN and DONE directly, and the control flip-flops
    // through a buffer of their own, so CODE's clock has no tree and moves
    // within 1.5 ns of CLK at the slow corner. One gate instead of two saves
    // the second gate's clock power (about 1.5 uA at tt) in power-down.
    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK (clk),
        .GATE(!pd),
        .GCLK(output_clk)
    );

    sky130_fd_sc_hd__clkbuf_4 control_buffer (
        .A(output_clk),
        .X(control_clk)
    );

    // PD resets the search like rst_n, because its clock is stopped
    assign reset_n = rst_n && !pd;

    // Wait length
    // PD arms the long wait. The first trial disarms it, and so does a rising
    // edge of CLK that finds rst_n low, so a reset that outlasts PD by a clock
    // edge gets the short wait, counted from rst_n rising. rst_n acts on the
    // flag through the clock because set-reset flip-flops are kept out of the
    // flow, so rst_n must stay low over one rising edge of CLK at power-up.
    assign last_count = long_wait ? COUNT_BITS'(WAKE_WAIT - 1) : COUNT_BITS'(RESET_WAIT - 1);
    assign start      = state == WAIT && count == last_count;

    always_ff @(posedge control_clk or posedge pd) begin
        if (pd)
            long_wait <= 1'b1;
        else if (!rst_n || start)
            long_wait <= 1'b0;
    end

    // Search sequence
    // Each trial lasts two cycles. The decision taken on the first falling
    // edge after a code change is discarded, because routed logic at the slow
    // corner moves the code too late for the DAC and the chain to settle
    // within half a cycle. COMP is read after the second falling edge.
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= WAIT;
            count    <= '0;
            position <= 3'd5;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 1'b1;
                    if (start)
                        state <= SETTLE;
                end

                SETTLE: state <= DECIDE;

                DECIDE: begin
                    if (position == 3'd0)
                        state <= HOLD;
                    else begin
                        position <= position - 3'd1;
                        state    <= SETTLE;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

    // Code, enable and done
    always_ff @(posedge output_clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= RESET_CODE;
            en   <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            code <= 6'b100000;
            en   <= 1'b1;
        end else if (state == DECIDE) begin
            code[position] <= comp;
            if (position == 3'd0) begin
                en   <= 1'b0;
                done <= 1'b1;
            end else
                code[position-3'd1] <= 1'b1;
        end
    end

endmodule
