* Dahtex ring supply regulator
* SENSE is a pin of its own so that the rail is sensed at the ring's domain, not at the pass
* device, and so that a bench can break the loop there without moving the operating point.
.subckt dahtex_ldo EN SETTLE NCEIL SENSE VREG VDD VSS

* settle inverter
Nsetp SETTLEB SETTLE VDD VDD pmos_lvt l=20n nfin=1
Nsetn SETTLEB SETTLE VSS VSS nmos_lvt l=20n nfin=1

* reference
* VDD less 3%, low-passed near 1 kHz by the divider's own resistance, so the rail follows
* VDD's slow drift and keeps the sources' headroom but not its tones. A ratio of matched
* resistors has no process spread, which an absolute reference would take out of the 20 mV
* that the floor leaves at ss. With the pole near 9 kHz a 100 kHz tone reached the reference
* at a tenth of its size.
Rdivtop VDD vref {1.03Meg*rscale}
Rdivbot vref divbot {33.3Meg*rscale}
Ndiven divbot EN VSS VSS nmos_lvt l=20n nfin=2
Cref vref VSS {150p*cscale}

* settle divider
* The same ratio at a thousandth of the resistance, switched onto vref while SETTLE is high,
* so the reference starts with EN in well under 1 us. It stays on with EN, so that its
* midpoint sits at vref and the open switch has no voltage across it. With the divider off
* outside SETTLE, the switch's leakage across 1 MOhm held the rail 12 mV high at ss.
* Its bottom switch is wide because its resistance adds to the lower leg.
Rfasttop VDD fastmid {1.03k*rscale}
Rfastbot fastmid fastbot {33.3k*rscale}
Nfasten fastbot EN VSS VSS nmos_lvt l=20n nfin=128
Nfastsw fastmid SETTLEB vref VDD pmos_lvt l=20n nfin=16

* input stage
* The inputs sit 20 mV under VDD, so the pair is rvt for a lower tail and the loads are
* wide slvt, which leaves the pair about 0.15 V of drain.
Ntail tail NCEIL VSS VSS nmos_lvt l=20n nfin=16 $ about 45 uA at tt
Nsense first SENSE tail VSS nmos_rvt l=20n nfin=32
Nref load vref tail VSS nmos_rvt l=20n nfin=32
Nloadd load load VDD VDD pmos_slvt l=20n nfin=32
Nloado first load VDD VDD pmos_slvt l=20n nfin=32

* second stage
Nstage gate first VDD VDD pmos_slvt l=20n nfin=64 $ twice the load, so the stages need no offset
Nsink gate NCEIL VSS VSS nmos_lvt l=20n nfin=16

* compensation
* Miller capacitor with a zero. Near the loop's crossing Rzero makes the amplifier partly
* resistive, so its output no longer cancels the rail capacitor's admittance. Without it
* the rail moved more than VDD between 18 and 56 MHz at every corner.
Rzero gate zero {15k*rscale}
Cc zero first {1.5p*cscale}

* disabled state
* The pass device is held off, so the rail leaks down while EN is low. Holding its gate low
* instead stalled the start transient on a too-small time step at EN's rise (tt).
Noff first EN VDD VDD pmos_lvt l=20n nfin=2
Noffg gate EN VDD VDD pmos_lvt l=20n nfin=2

* pass device
* Wide enough to sit near weak inversion at the domain's largest current, where its gm
* is closest to its gds. With 20 mV across it, it is in triode at every corner.
Npass VREG gate VDD VDD pmos_slvt l=20n nfin=12000
Crail VREG VSS {400p*cscale}

Cw_SETTLEB SETTLEB VSS {cwire}
Cw_divbot divbot VSS {cwire}
Cw_fastmid fastmid VSS {cwire}
Cw_fastbot fastbot VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_first first VSS {cwire}
Cw_load load VSS {cwire}
Cw_gate gate VSS {cwire}
Cw_zero zero VSS {cwire}
.ends dahtex_ldo
