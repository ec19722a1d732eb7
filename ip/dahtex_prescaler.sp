* Dahtex divide-by-4/5 TSPC prescaler

.subckt dahtex_prescaler PRE_IN MC PRE_OUT VDD VSS

* Every flip-flop output is dynamic while PRE_IN is low. For a known start,
* hold q1 low, q2 high and q3 low with .ic and start with PRE_IN low. The
* first rising edge of PRE_IN then raises q1 and PRE_OUT whatever MC is.

* flip-flop 1 with the modulus gate, q1 takes not (q2b or (q3 and MC))
* MC is sampled on the edge that ends the fourth input cycle after q1 rises,
* so the counters have four input cycles to settle it.
Np1q2b  pu1 q2b VDD VDD pmos_slvt l=20n nfin=4       $ three-high pull-up, widest in the block
Np1q3   pu2 q3 pu1 VDD pmos_slvt l=20n nfin=4        $ three-high pull-up
Np1mc   pu2 MC pu1 VDD pmos_slvt l=20n nfin=4        $ three-high pull-up
Np1clk  a1 PRE_IN pu2 VDD pmos_slvt l=20n nfin=4     $ three-high pull-up, at a1 to limit charge sharing
Nn1q2b  a1 q2b VSS VSS nmos_slvt l=20n nfin=2        $ single device, small
Nn1q3   a1 q3 pd1 VSS nmos_slvt l=20n nfin=3         $ two-high pull-down
Nn1mc   pd1 MC VSS VSS nmos_slvt l=20n nfin=3        $ two-high pull-down
Np1pre  b1 PRE_IN VDD VDD pmos_slvt l=20n nfin=2     $ precharge has the whole low phase
Nn1eval b1 a1 e1 VSS nmos_slvt l=20n nfin=3          $ discharges b1 well within half a 12 GHz cycle
Nn1clk  e1 PRE_IN VSS VSS nmos_slvt l=20n nfin=3     $ as the evaluating device
Np1out  q1 b1 VDD VDD pmos_slvt l=20n nfin=3         $ drives flip-flop 2 and the output buffer
Nn1out  q1 PRE_IN h1 VSS nmos_slvt l=20n nfin=3      $ two-high, as the pull-up
Nn1outb h1 b1 VSS VSS nmos_slvt l=20n nfin=3         $ two-high, as the pull-up

* flip-flop 2, q2 takes not q1
Np2in   pu3 q1 VDD VDD pmos_slvt l=20n nfin=3        $ two-high pull-up
Np2clk  a2 PRE_IN pu3 VDD pmos_slvt l=20n nfin=3     $ two-high pull-up
Nn2in   a2 q1 VSS VSS nmos_slvt l=20n nfin=2         $ single device, small
Np2pre  b2 PRE_IN VDD VDD pmos_slvt l=20n nfin=2     $ precharge has the whole low phase
Nn2eval b2 a2 e2 VSS nmos_slvt l=20n nfin=3          $ as in flip-flop 1
Nn2clk  e2 PRE_IN VSS VSS nmos_slvt l=20n nfin=3     $ as in flip-flop 1
Np2out  q2 b2 VDD VDD pmos_slvt l=20n nfin=3         $ drives flip-flop 3 and the feedback inverter
Nn2out  q2 PRE_IN h2 VSS nmos_slvt l=20n nfin=3      $ two-high, as the pull-up
Nn2outb h2 b2 VSS VSS nmos_slvt l=20n nfin=3         $ two-high, as the pull-up

* flip-flop 3, q3 takes not q2
Np3in   pu4 q2 VDD VDD pmos_slvt l=20n nfin=3        $ two-high pull-up
Np3clk  a3 PRE_IN pu4 VDD pmos_slvt l=20n nfin=3     $ two-high pull-up
Nn3in   a3 q2 VSS VSS nmos_slvt l=20n nfin=2         $ single device, small
Np3pre  b3 PRE_IN VDD VDD pmos_slvt l=20n nfin=2     $ precharge has the whole low phase
Nn3eval b3 a3 e3 VSS nmos_slvt l=20n nfin=3          $ as in flip-flop 1
Nn3clk  e3 PRE_IN VSS VSS nmos_slvt l=20n nfin=3     $ as in flip-flop 1
Np3out  q3 b3 VDD VDD pmos_slvt l=20n nfin=2         $ drives the modulus gate only
Nn3out  q3 PRE_IN h3 VSS nmos_slvt l=20n nfin=2      $ two-high, light load
Nn3outb h3 b3 VSS VSS nmos_slvt l=20n nfin=2         $ two-high, light load

* feedback inverter
Npq2b   q2b q2 VDD VDD pmos_slvt l=20n nfin=3        $ in the critical loop, drives two gates of flip-flop 1
Nnq2b   q2b q2 VSS VSS nmos_slvt l=20n nfin=3        $ as the PMOS

* output buffer
Npbuf   q1b q1 VDD VDD pmos_slvt l=20n nfin=2        $ keeps the load on q1 light
Nnbuf   q1b q1 VSS VSS nmos_slvt l=20n nfin=2        $ keeps the load on q1 light
Npout   PRE_OUT q1b VDD VDD pmos_lvt l=20n nfin=6    $ drives the counters' clock, about 2 fF
Nnout   PRE_OUT q1b VSS VSS nmos_lvt l=20n nfin=6    $ drives the counters' clock, about 2 fF

* wire loads
Cw_pu1 pu1 VSS {cwire}
Cw_pu2 pu2 VSS {cwire}
Cw_pu3 pu3 VSS {cwire}
Cw_pu4 pu4 VSS {cwire}
Cw_pd1 pd1 VSS {cwire}
Cw_a1 a1 VSS {cwire}
Cw_a2 a2 VSS {cwire}
Cw_a3 a3 VSS {cwire}
Cw_b1 b1 VSS {cwire}
Cw_b2 b2 VSS {cwire}
Cw_b3 b3 VSS {cwire}
Cw_e1 e1 VSS {cwire}
Cw_e2 e2 VSS {cwire}
Cw_e3 e3 VSS {cwire}
Cw_h1 h1 VSS {cwire}
Cw_h2 h2 VSS {cwire}
Cw_h3 h3 VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_q2 q2 VSS {cwire}
Cw_q3 q3 VSS {cwire}
Cw_q2b q2b VSS {cwire}
Cw_q1b q1b VSS {cwire}

.ends dahtex_prescaler
