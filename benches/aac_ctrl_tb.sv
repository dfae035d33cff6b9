// ---------------------------------------------------------------------------
// aac_ctrl_tb.sv  self-checking bench of the search around a model tank
// ---------------------------------------------------------------------------
// The tank model gives a swing that rises with the applied code. The
// comparator model decides on each falling clock edge, as the comparator
// netlist does, since it resets while clk is high and decides while clk is
// low. Each failed check prints one line, and the bench ends with the count
// as the figure failures.

`timescale 1ns / 1ps

module aac_ctrl_tb;

    localparam real PERIOD = 25.0;     // 40 MHz
    localparam real LONGEST = 16 * PERIOD;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en;
    logic       aac;
    logic       cmp = 1'b0;
    logic [3:0] code_n;
    logic       done;

    integer failures = 0;
    integer threshold = 0;             // swing units, see swing()

    aac_ctrl dut (.clk(clk), .en(en), .aac(aac), .cmp(cmp), .code_n(code_n), .done(done));

    // clock
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // tank and comparator models
    // The swing grows by one unit a code above a floor of 16 units, as the
    // tail grows by one unit a code above the core's 16.
    function automatic integer swing(input logic [3:0] lines, input logic running);
        swing = running ? 16 + (~lines & 4'hf) : 0;
    endfunction

    always @(negedge clk) cmp <= swing(code_n, en) >= threshold;

    // checks
    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("failure at %0.3f ns: %s (code_n %b, done %b)", $realtime, what, code_n, done);
        end
    endtask

    task automatic wait_periods(input integer count);
        repeat (count) #(PERIOD);
    endtask

    // enable and count rising clock edges until done, at most limit
    task automatic enable_and_wait(input integer limit, output integer edges);
        edges = 0;
        #(PERIOD / 4) en = 1'b1;
        while (!done && edges < limit + 4) begin
            @(posedge clk);
            edges = edges + 1;
            #1;
        end
    endtask

    task automatic search_for(input integer target, input string what);
        integer edges;
        threshold = 16 + target;
        enable_and_wait(17, edges);
        check(done === 1'b1, {what, ": done"});
        check(edges <= 17, {what, ": done within 17 clock periods"});
        check(code_n === ~target[3:0], {what, ": found code"});
    endtask

    task automatic restart;
        en = 1'b0;
        aac = 1'b0;
        #(PERIOD);
        aac = 1'b1;
        wait_periods(3);
    endtask

    integer target;
    integer edges;
    logic   restarted;
    realtime en_time;
    realtime first_edge;
    realtime done_time;

    initial begin
        // reset with no clock
        // The pins start unknown and are then driven low, as at power-up.
        en = 1'b0;
        aac = 1'b0;
        #5;
        check(code_n === 4'b1111, "aac low, no clock: code lines high");
        check(done === 1'b0, "aac low, no clock: done low");
        en = 1'b1;
        #5;
        check(code_n === 4'b1111, "aac low and en high, no clock: code 0");
        en = 1'b0;

        clock_on = 1'b1;
        wait_periods(2);

        // aac low keeps code 0 and done low with the clock running
        en = 1'b1;
        threshold = 100;
        wait_periods(20);
        check(code_n === 4'b1111 && done === 1'b0, "aac low: no search");
        en = 1'b0;

        // a threshold at each code, and one never reached
        for (target = 0; target < 16; target = target + 1) begin
            restart();
            search_for(target, $sformatf("threshold at code %0d", target));
        end
        restart();
        threshold = 100;
        enable_and_wait(17, edges);
        check(done === 1'b1 && code_n === 4'b0000, "threshold never reached: code 15");
        check(edges <= 17, "threshold never reached: done within 17 clock periods");

        // en just after an edge, threshold never reached
        // The longest search must end 16 periods after the first edge that
        // follows en, 425 ns from en at most.
        restart();
        threshold = 100;
        @(posedge clk);
        #0.2 en = 1'b1;
        en_time = $realtime;
        @(posedge clk);
        first_edge = $realtime;
        edges = 0;
        while (!done && edges < 20) begin
            @(posedge clk);
            edges = edges + 1;
            #0.1;
        end
        done_time = $realtime - 0.1;
        #1;
        check(done === 1'b1 && code_n === 4'b0000, "en after an edge: code 15");
        check(done_time - first_edge <= LONGEST + 1.0,
              $sformatf("en after an edge: done %0.1f ns after the first edge, 16 periods at most", done_time - first_edge));
        check(done_time - en_time <= 425.0,
              $sformatf("en after an edge: done %0.1f ns after en, 425 ns at most", done_time - en_time));

        // found code kept through power-down, and back at once on enable
        restart();
        search_for(9, "before power-down");
        en = 1'b0;
        #1;
        check(code_n === 4'b1111, "en low: every code line high at once");
        wait_periods(5);
        check(done === 1'b1, "en low: done held");
        clock_on = 1'b0;
        #(3 * PERIOD);
        en = 1'b1;
        #1;
        check(code_n === ~4'd9 && done === 1'b1, "later enable with no clock: found code");
        clock_on = 1'b1;
        threshold = 16 + 3;
        wait_periods(20);
        check(code_n === ~4'd9, "later enable: code held, no new search");

        // aac toggled asks for a new search
        en = 1'b0;
        aac = 1'b0;
        #1;
        check(done === 1'b0, "aac low: done cleared at once");
        #(PERIOD);
        aac = 1'b1;
        wait_periods(3);
        search_for(3, "after aac toggled");

        // en falling mid-search restarts the search at the next enable
        restart();
        threshold = 16 + 12;
        #(PERIOD / 4) en = 1'b1;
        wait_periods(7);
        check(done === 1'b0, "mid-search: not done yet");
        en = 1'b0;
        wait_periods(4);
        check(code_n === 4'b1111 && done === 1'b0, "en low mid-search: code lines high, done low");
        search_for(12, "after a search cut short");

        // en pulse shorter than a period ends the search
        restart();
        threshold = 16 + 12;
        #(PERIOD / 4) en = 1'b1;
        wait_periods(8);
        check(done === 1'b0 && (~code_n & 4'hf) > 0, "before the short pulse: searching");
        #(PERIOD / 4) en = 1'b0;
        #(PERIOD / 4) en = 1'b1;
        restarted = 1'b0;
        repeat (4) begin
            @(posedge clk);
            #1;
            if (code_n === 4'b1111) restarted = 1'b1;
        end
        check(restarted && done === 1'b0, "short en pulse: search back at code 0");
        enable_and_wait(17, edges);
        check(done === 1'b1 && code_n === ~4'd12, "after a short en pulse: found code");

        // en falling just before the last edge of a search
        // Zero-delay simulation cannot show the race, but done must never
        // stand over any code other than the one found.
        restart();
        threshold = 16 + 5;
        #(PERIOD / 4) en = 1'b1;
        edges = 0;
        while ((~code_n & 4'hf) !== 4'd5 && edges < 20) begin
            @(posedge clk);
            edges = edges + 1;
            #1;
        end
        check((~code_n & 4'hf) === 4'd5, "en falling at the last edge: code 5 reached");
        @(negedge clk);
        #(PERIOD / 2 - 0.05) en = 1'b0;
        wait_periods(3);
        en = 1'b1;
        #1;
        check(done === 1'b0 || code_n === ~4'd5, "en falling at the last edge: done over the found code only");
        wait_periods(20);
        check(done === 1'b1 && code_n === ~4'd5, "en falling at the last edge: found code");

        // clock stopped mid-search holds the code reached
        restart();
        threshold = 16 + 14;
        #(PERIOD / 4) en = 1'b1;
        wait_periods(8);
        clock_on = 1'b0;
        #(PERIOD);
        target = ~code_n & 4'hf;
        #(10 * PERIOD);
        check(done === 1'b0, "clock stopped: done low");
        check((~code_n & 4'hf) == target && target > 0 && target < 14, "clock stopped: code held");
        clock_on = 1'b1;
        wait_periods(20);
        check(done === 1'b1 && code_n === ~4'd14, "clock restarted: search ends at its code");

        $display("failures = %0d", failures);
        $display("bench complete");
        $finish;
    end

endmodule
