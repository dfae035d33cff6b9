// ---------------------------------------------------------------------------
// aac_ctrl.sv  amplitude-control search of the tail DAC code
// ---------------------------------------------------------------------------
// The comparator decides on the falling clock edge, half a period after each
// code step, so the decision sampled on a rising edge is the one made on the
// code now applied, and the search stops at the smallest code that reaches
// the threshold.

module aac_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       aac,
    input  logic       cmp,
    output logic [3:0] code_n,
    output logic       done
);

    logic [1:0] aac_sync;
    logic       en_meta;
    logic       en_sync;
    logic [3:0] code;

    // aac synchronizer, cleared by aac low with no clock
    always_ff @(posedge clk or negedge aac) begin
        if (!aac) aac_sync <= 2'b00;
        else      aac_sync <= {aac_sync[0], 1'b1};
    end

    // en synchronizer
    // Only the first flop is cleared by en. The search reads the second, which
    // changes only on a clock edge, so an en edge just ahead of the last step
    // can never clear the code while done sets. An en pulse shorter than a
    // period still clears the first flop and so still ends the search.
    always_ff @(posedge clk or negedge en) begin
        if (!en) en_meta <= 1'b0;
        else     en_meta <= 1'b1;
    end

    always_ff @(posedge clk)
        en_sync <= en_meta;

    // upward search, one step a clock period while cmp is low
    // A found code is kept through power-down. A search cut short by en low
    // returns to code 0, so that the next enable searches again from the start.
    // The step to code 15 ends the search on the same edge, so the longest
    // search ends 16 periods after the first edge that follows en.
    always_ff @(posedge clk or negedge aac_sync[1]) begin
        if (!aac_sync[1]) begin
            code <= 4'd0;
            done <= 1'b0;
        end else if (!done) begin
            if (!en_sync) begin
                code <= 4'd0;
            end else if (cmp) begin
                done <= 1'b1;
            end else begin
                code <= code + 4'd1;
                done <= code == 4'd14;
            end
        end
    end

    // en low opens every segment switch with no clock
    assign code_n = ~(code & {4{en}});

endmodule
