// Stand-in for dahtex_ctrl whose REF-side outputs are reset only on REF's edge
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
    assign {STEP, BAND, ICP, LOCKED, IRQ} = '0;

    always_ff @(posedge REF)
        if (!PRESETn) {PSEL_DIV, S} <= 4'b1001;
endmodule
