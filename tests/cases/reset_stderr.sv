// Stand-in for dahtex_ctrl with its outputs tied, which writes a line to stderr
module dahtex_ctrl (
    input  logic        PCLK, PRESETn, PSEL, PENABLE, PWRITE,
    input  logic [11:0] PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY, PSLVERR,
    input  logic        REF, DIV,
    output logic        EN, SETTLE, HOLD,
    output logic [1:0]  STEP,
    output logic [5:0]  BAND,
    output logic [5:0]  ICP,
    output logic        PSEL_DIV,
    output logic [2:0]  S,
    output logic        LOCKED,
    output logic        IRQ
);
    assign {PRDATA, PREADY, PSLVERR, EN, SETTLE, HOLD} = '0;
    assign {STEP, BAND, ICP, PSEL_DIV, S, LOCKED, IRQ} = '0;

    initial #100 $fdisplay(32'h8000_0002, "VVP ERROR: a stand-in's message");
endmodule
