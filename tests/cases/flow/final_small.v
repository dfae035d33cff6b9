module aac_ctrl (clk,
    done);
 input clk;
 output done;

 sg13g2_tiehi done_tie (.L_HI(done));
endmodule
