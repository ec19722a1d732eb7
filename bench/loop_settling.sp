* Dahtex loop settling run, bias, PFD, pump and filter on transistors, ring and divider behavioural
.param code=32 vdiff=0
.param centre=6.25e9 gain=2.8e9
.param lead=200p cycles=80
.param fref=250e6 divide=25 tstep=20p
.param first={0.25/fref}
.param stop={first-lead+cycles/fref+0.5n}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* The ring is a phase integrator fitted to the oscillator deck at the band, its phase counted in
* cycles against divide*fref. The phase node is 1 pF with its current scaled to match, which keeps
* its companion conductance near the transistors' own at a 2.5 ps step (1 F gave 4e11 S). DIV
* rises first while that phase is still zero, at time first.
.subckt dahtex_loop_settling REF DIV ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 VDD VSS
xbias VDD IBCP PCEIL NCEIL VDD VSS dahtex_bias
xpfd REF DIV UP UPB DN DNB VDD VSS dahtex_pfd
xcp UP UPB DN DNB VCP VCN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 VSS VSS VSS IBCP VDD VSS dahtex_cp
xlpf VCP VCN VDD VSS dahtex_lpf
bring VSS phase i={1e-12*(centre + gain*(v(VCP)-v(VCN)) - divide*fref)}
cphase phase VSS 1p
bdiv divsource VSS v={vdd/2*(1+tanh(40*sin(2*pi*(fref*time + v(phase)/divide - 0.25))))}

* DIV through two inverters, as REF, the last the counters' DIV output stage
Ndiv1p divmid divsource VDD VDD pmos_lvt l=20n nfin=4
Ndiv1n divmid divsource VSS VSS nmos_lvt l=20n nfin=4
Ndiv2p DIV divmid VDD VDD pmos_lvt l=20n nfin=10
Ndiv2n DIV divmid VSS VSS nmos_lvt l=20n nfin=10

* wires
Cw_IBCP IBCP VSS {cwire}
Cw_PCEIL PCEIL VSS {cwire}
Cw_NCEIL NCEIL VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_UPB UPB VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_DNB DNB VSS {cwire}
Cw_VCP VCP VSS {cwire}
Cw_VCN VCN VSS {cwire}
Cw_divmid divmid VSS {cwire}
Cw_DIV DIV VSS {cwire}
.ends dahtex_loop_settling

vdd vdd 0 {vdd}

* REF lead ahead of DIV's first edge, through two inverters on its own supply
vrefsupply vddref 0 {vdd}
vrefsource refsource 0 pulse(0 {vdd} {first-lead-10p} 20p 20p {0.5/fref-20p} {1/fref})
Ndrive1p refmid refsource vddref vddref pmos_lvt l=20n nfin=4
Ndrive1n refmid refsource 0 0 nmos_lvt l=20n nfin=4
Ndrive2p ref refmid vddref vddref pmos_lvt l=20n nfin=4
Ndrive2n ref refmid 0 0 nmos_lvt l=20n nfin=4
Cw_refmid refmid 0 {cwire}
Cw_ref ref 0 {cwire}

* pump code
vicp0 icp0 0 {b0*vdd}
vicp1 icp1 0 {b1*vdd}
vicp2 icp2 0 {b2*vdd}
vicp3 icp3 0 {b3*vdd}
vicp4 icp4 0 {b4*vdd}
vicp5 icp5 0 {b5*vdd}

xpll ref div icp0 icp1 icp2 icp3 icp4 icp5 vdd 0 dahtex_loop_settling

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic div 0 {cdiv_logic}

* filter preset, PFD clear, ring phase at zero
.ic v(xpll.vcp)={vdd/2+vdiff/2} v(xpll.xlpf.zerop)={vdd/2+vdiff/2} v(xpll.vcn)={vdd/2-vdiff/2} v(xpll.xlpf.zeron)={vdd/2-vdiff/2}
.ic v(xpll.xpfd.stateup)=1m v(xpll.xpfd.statedn)=1m v(xpll.phase)=0

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9

* The default chgtol of 10 fC is far above these nodes' charge, so the truncation error never held
* the step at an edge, and trap stopped on "timestep too small" there. Gear with a tighter
* truncation error steps at 20 ps between edges and gave trap's phase errors at 2.5 ps.
.options method=gear chgtol=1e-16 trtol=1
.save v(ref) v(div) v(xpll.vcp) v(xpll.vcn)
.tran {tstep} {stop} 0 {tstep}
.control
set wr_singlescale
run
wrdata loop.txt v(ref) v(div) v(xpll.vcp) v(xpll.vcn)
.endc
.end
