// ============================================================================
// offset_cal.sv         Start-up offset search for the receiver
// ============================================================================

`timescale 1ns / 1ps

module offset_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] code,
    output logic       en,
    output logic       done
);

    localparam logic [5:0] RESET_CODE  = 6'd28;
    localparam logic [3:0] WAIT_CYCLES = 4'd15;

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        DECIDE,
        HOLD
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] position;

    // Search
    // Each trial lasts two cycles. The decision taken on the first falling
    // edge after a code change is discarded, because routed logic at the slow
    // corner moves the code too late for the DAC and the chain to settle
    // within half a cycle. COMP is read after the second falling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            count    <= '0;
            position <= 3'd5;
            code     <= RESET_CODE;
            en       <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 4'd1;
                    if (count == WAIT_CYCLES) begin
                        state <= SETTLE;
                        code  <= 6'b100000;
                        en    <= 1'b1;
                    end
                end

                SETTLE: state <= DECIDE;

                DECIDE: begin
                    code[position] <= comp;
                    if (position == 3'd0) begin
                        state <= HOLD;
                        en    <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        code[position-3'd1] <= 1'b1;
                        position            <= position - 3'd1;
                        state               <= SETTLE;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
