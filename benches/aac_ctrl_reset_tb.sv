// ---------------------------------------------------------------------------
// aac_ctrl_reset_tb.sv  unknown outputs through power-up and reset
// ---------------------------------------------------------------------------
// The pins and flops start unknown, as at power-up. aac is held low while
// the supply rises, first with the clock stopped and then running, and is
// raised only after that. Every unknown output bit in each state counts
// once, and the bench ends with the count as the figure unknown_outputs.

`timescale 1ns / 1ps

module aac_ctrl_reset_tb;

    localparam real PERIOD = 25.0;     // 40 MHz

    logic       clk;
    logic       clock_on = 1'b0;
    logic       en;
    logic       aac;
    logic       cmp;
    logic [3:0] code_n;
    logic       done;

    integer unknowns = 0;

    aac_ctrl dut (.clk(clk), .en(en), .aac(aac), .cmp(cmp), .code_n(code_n), .done(done));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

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
        // aac low, no clock
        #1;
        clk = 1'b0;
        cmp = 1'b0;
        aac = 1'b0;
        en  = 1'b0;
        #10 count("aac low, en low, no clock");
        en = 1'b1;
        #10 count("aac low, en high, no clock");
        cmp = 1'b1;
        #10 count("aac low, en high, cmp high, no clock");
        en = 1'b0;
        #10 count("aac low, en low again, no clock");

        // aac low, clock running
        clock_on = 1'b1;
        cmp = 1'b0;
        repeat (4) #(PERIOD);
        count("aac low, en low, clock running");
        en = 1'b1;
        repeat (4) #(PERIOD);
        count("aac low, en high, clock running");

        // aac raised after the supply
        en = 1'b0;
        #(PERIOD) aac = 1'b1;
        repeat (4) #(PERIOD);
        count("aac high, en low");
        en = 1'b1;
        repeat (6) #(PERIOD);
        count("aac high, searching");
        cmp = 1'b1;
        repeat (4) #(PERIOD);
        count("aac high, search ended");
        en = 1'b0;
        #1 count("aac high, en low after the search");

        $display("unknown_outputs = %0d", unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
