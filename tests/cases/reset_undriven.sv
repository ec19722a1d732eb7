// Stand-in for dahtex_ctrl: IRQ is undriven and STEP comes from a flop without reset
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
    output wire         IRQ
);
    assign {PRDATA, PREADY, PSLVERR, EN, SETTLE, HOLD} = '0;
    assign {BAND, ICP, PSEL_DIV, S, LOCKED} = '0;
    always_ff @(posedge PCLK) STEP <= STEP;
endmodule
