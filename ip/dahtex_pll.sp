* Dahtex PLL top level
.subckt dahtex_pll REF EN SETTLE HOLD STEP0 STEP1 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ PSEL S0 S1 S2 CLKOUT DIV VDD VSS

* bias
xbias EN IBCP PCEIL NCEIL VDD VSS dahtex_bias

* ring supply
* The ring reference, the V2I and the ring's wells share VREG, so the floor's gate reference and
* its source move together. The rail is sensed at its own net.
xldo EN SETTLE NCEIL VREG VREG VDD VSS dahtex_ldo

* ring reference
* A deck that starts from an operating point and runs far shorter than the reference
* settles sets refmean=1 for the averaged view, because the switched one has no DC path.
.if (refmean == 1)
xringref REF EN SETTLE PCEIL PFLOOR VREG VSS dahtex_ringref_mean
.else
xringref REF EN SETTLE PCEIL PFLOOR VREG VSS dahtex_ringref
.endif

* phase detector, pump and filter
xpfd REF DIV UP UPB DN DNB VDD VSS dahtex_pfd
xcp UP UPB DN DNB VCP VCN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 HOLD STEP0 STEP1 IBCP VDD VSS dahtex_cp
xlpf VCP VCN VDD VSS dahtex_lpf

* oscillator and output
xv2i VCP VCN IRING PFLOOR SETTLE VREG VSS dahtex_v2i
xring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VREG VSS dahtex_ring
xoutbuf RINGOUT CLKOUT PRE_IN VDD VSS dahtex_outbuf

* feedback divider
xprescaler PRE_IN MC PRE_OUT VDD VSS dahtex_prescaler
xcounters PRE_OUT PSEL S0 S1 S2 MC DIV VDD VSS dahtex_counters

* wires between blocks
Cw_IBCP IBCP VSS {cwire}
Cw_PFLOOR PFLOOR VSS {cwire}
Cw_PCEIL PCEIL VSS {cwire}
Cw_NCEIL NCEIL VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_UPB UPB VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_DNB DNB VSS {cwire}
Cw_VCP VCP VSS {cwire}
Cw_VCN VCN VSS {cwire}
Cw_IRING IRING VSS {cwire}
Cw_VREG VREG VSS {cwire}
Cw_RINGOUT RINGOUT VSS {cwire}
Cw_PRE_IN PRE_IN VSS {cwire}
Cw_MC MC VSS {cwire}
Cw_PRE_OUT PRE_OUT VSS {cwire}
Cw_DIV DIV VSS {cwire}
Cw_CLKOUT CLKOUT VSS {cwire}
.ends dahtex_pll
