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
    logic [1:0] en_sync;
    logic [3:0] code;

    // aac synchronizer, cleared by aac low with no clock
    always_ff @(posedge clk or negedge aac) begin
        if (!aac) aac_sync <= 2'b00;
        else      aac_sync <= {aac_sync[0], 1'b1};
    end

    // en synchronizer, cleared by en low with no clock
    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    // upward search, one step a clock period while cmp is low
    // A found code is kept through power-down. A search cut short by en low
    // returns to code 0, so that the next enable searches again from the start.
    always_ff @(posedge clk or negedge aac_sync[1]) begin
        if (!aac_sync[1]) begin
            code <= 4'd0;
            done <= 1'b0;
        end else if (!done) begin
            if (!en_sync[1])
                code <= 4'd0;
            else if (cmp || code == 4'd15)
                done <= 1'b1;
            else
                code <= code + 4'd1;
        end
    end

    // en low opens every segment switch with no clock
    assign code_n = ~(code & {4{en}});

endmodule
