* Dahtex loop on behavioural blocks
* The ring is a phase integrator of 2.0 GHz/V, the divider divides that phase,
* and the PFD and pump are ideal. The filter has dahtex_lpf's values.

.param fref=250e6 ndiv=25 kvco=2.0e9 fcentre=6.1e9 icp=75u
.param vlock={(ndiv*fref-fcentre)/kvco}
.param lead=200p tfirst=1n
.param tstop=360n

vdd vdd 0 {vdd}

* reference, leading the divided clock
vref ref 0 pulse(0 {vdd} {tfirst-10p} 20p 20p {0.5/fref-20p} {1/fref})

* ring phase deviation from N*fref, in cycles
bring 0 phase i={fcentre + kvco*(v(outp)-v(outn)) - ndiv*fref}
cphase phase 0 1
rphase phase 0 1e15

* divided clock, first rising edge lead after the reference's
bdiv div 0 v={vdd/2*(1+tanh(40*sin(2*pi*(fref*(time-tfirst-lead) + v(phase)/ndiv))))}

* tri-state PFD with a 20 ps reset
abridge [ref div] [refd divd] tolog
.model tolog adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
ahigh high logic1
.model logic1 d_pullup(load=0)
alow low logic0
.model logic0 d_pulldown(load=0)
aupff high refd low reset up upb dff
adnff high divd low reset dn dnb dff
.model dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=2e-12 fall_delay=2e-12)
areset [up dn] reset and
.model and d_and(rise_delay=20e-12 fall_delay=2e-12 input_load=0)
aout [up dn] [upa dna] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* differential pump
bpumpp 0 outp i={icp*(v(upa)-v(dna))}
bpumpn 0 outn i={-icp*(v(upa)-v(dna))}
rcmp outp cm 1g
rcmn outn cm 1g
vcm cm 0 {vdd/2}

* filter, each side
rp outp zp {4.2k*rscale}
c1p zp 0 {32p*cscale}
c2p outp 0 {0.4p*cscale}
rn outn zn {4.2k*rscale}
c1n zn 0 {32p*cscale}
c2n outn 0 {0.4p*cscale}

.ic v(outp)={vdd/2+vlock/2} v(zp)={vdd/2+vlock/2} v(outn)={vdd/2-vlock/2} v(zn)={vdd/2-vlock/2} v(phase)=0

.options method=trap
.tran 1p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(div) v(outp) v(outn)
.endc
.end
