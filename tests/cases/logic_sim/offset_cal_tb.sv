// ============================================================================
// offset_cal_tb.sv      Bench that ends without its summary
// ============================================================================

`timescale 1ns / 1ps

module offset_cal_tb;

    initial begin
        #10;
        $finish;
    end

endmodule
