// Stand-in for dahtex_ctrl that does not compile
module dahtex_ctrl (input logic PCLK
    assign x = ;
endmodule
