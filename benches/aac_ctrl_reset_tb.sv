// ---------------------------------------------------------------------------
// aac_ctrl_reset_tb.sv  outputs with aac low and no clock
// ---------------------------------------------------------------------------
// The pins start unknown, as at power-up, and are then driven with the clock
// held low and never toggled. Every unknown output bit in each state counts
// once, and the bench ends with the count as the figure unknown_outputs.

`timescale 1ns / 1ps

module aac_ctrl_reset_tb;

    logic       clk;
    logic       en;
    logic       aac;
    logic       cmp;
    logic [3:0] code_n;
    logic       done;

    integer unknowns = 0;

    aac_ctrl dut (.clk(clk), .en(en), .aac(aac), .cmp(cmp), .code_n(code_n), .done(done));

    task automatic count(input string state);
        logic [4:0] outputs;
        integer bit_index;
        outputs = {done, code_n};
        for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns = unknowns + 1;
                $display("unknown output bit %0d with %s (code_n %b, done %b)", bit_index, state, code_n, done);
            end
    endtask

    initial begin
        #1;
        clk = 1'b0;
        cmp = 1'b0;
        aac = 1'b0;
        en  = 1'b0;
        #10 count("aac low, en low");
        en = 1'b1;
        #10 count("aac low, en high");
        cmp = 1'b1;
        #10 count("aac low, en high, cmp high");
        en = 1'b0;
        #10 count("aac low, en low again");
        $display("unknown_outputs = %0d", unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
