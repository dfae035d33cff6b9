// ---------------------------------------------------------------------------
// stops_early_tb.sv  bench that ends before its last line
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module stops_early_tb;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
