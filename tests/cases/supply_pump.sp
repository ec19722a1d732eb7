* pump cells, cut down, for the deck's pump instance
.subckt dahtex_cp UP UPB DN DNB OUTP OUTN ICP0 ICP1 ICP2 ICP3 ICP4 HOLD STEP0 STEP1 IBCP VDD VSS
.ends dahtex_cp
