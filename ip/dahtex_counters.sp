* Dahtex program and swallow counters

.subckt dahtex_counters PRE_OUT PSEL S0 S1 S2 MC DIV VDD VSS

* Every flip-flop output is dynamic while PRE_OUT is low. For a known start,
* hold q1b high, q2 low and q3b high with .ic (state 000) and start with
* PRE_OUT low. The first rising edge of PRE_OUT then raises DIV.

* Johnson program counter, 5 states or 6 with PSEL
* flip-flop 1, q1 takes q3b and (q2b or (PSEL and q1))
* The PSEL and q1 term also clears the unused states 010 and 101.
Np1q3b pu1 q3b VDD VDD pmos_lvt l=20n nfin=2       $ two-high pull-up
Np1q2b pu2 q2b VDD VDD pmos_lvt l=20n nfin=2       $ three-high pull-up
Np1sel pu1 PSEL pu2 VDD pmos_lvt l=20n nfin=2      $ three-high pull-up
Np1q1  pu1 q1 pu2 VDD pmos_lvt l=20n nfin=2        $ three-high pull-up
Np1clk a1 PRE_OUT pu1 VDD pmos_lvt l=20n nfin=2    $ at a1 to limit charge sharing
Nn1q3b a1 q3b pd1 VSS nmos_lvt l=20n nfin=2        $ three-high pull-down
Nn1q2b pd1 q2b VSS VSS nmos_lvt l=20n nfin=2       $ two-high pull-down
Nn1sel pd1 PSEL pd2 VSS nmos_lvt l=20n nfin=2      $ three-high pull-down
Nn1q1  pd2 q1 VSS VSS nmos_lvt l=20n nfin=2        $ three-high pull-down
Np1pre b1 PRE_OUT VDD VDD pmos_lvt l=20n nfin=2    $ precharge has the whole low phase
Nn1eva b1 a1 e1 VSS nmos_lvt l=20n nfin=2          $ has a quarter of a prescaler cycle, so small
Nn1clk e1 PRE_OUT VSS VSS nmos_lvt l=20n nfin=2    $ as the evaluating device
Np1out q1b b1 VDD VDD pmos_lvt l=20n nfin=2        $ drives flip-flop 2, the q1 inverter and decode
Nn1out q1b PRE_OUT h1 VSS nmos_lvt l=20n nfin=2    $ two-high, as the pull-up
Nn1hld h1 b1 VSS VSS nmos_lvt l=20n nfin=2         $ two-high, as the pull-up

* flip-flop 2, q2 takes q1
Np2in  pu3 q1b VDD VDD pmos_lvt l=20n nfin=2       $ two-high pull-up
Np2clk a2 PRE_OUT pu3 VDD pmos_lvt l=20n nfin=2    $ two-high pull-up
Nn2in  a2 q1b VSS VSS nmos_lvt l=20n nfin=1        $ minimum
Np2pre b2 PRE_OUT VDD VDD pmos_lvt l=20n nfin=2    $ precharge has the whole low phase
Nn2eva b2 a2 e2 VSS nmos_lvt l=20n nfin=2          $ as in flip-flop 1
Nn2clk e2 PRE_OUT VSS VSS nmos_lvt l=20n nfin=2    $ as in flip-flop 1
Np2out q2 b2 VDD VDD pmos_lvt l=20n nfin=2         $ drives flip-flop 3, an inverter and decode
Nn2out q2 PRE_OUT h2 VSS nmos_lvt l=20n nfin=2     $ two-high, as the pull-up
Nn2hld h2 b2 VSS VSS nmos_lvt l=20n nfin=2         $ two-high, as the pull-up

* flip-flop 3, q3 takes q2
Np3in  pu4 q2 VDD VDD pmos_lvt l=20n nfin=2        $ two-high pull-up
Np3clk a3 PRE_OUT pu4 VDD pmos_lvt l=20n nfin=2    $ two-high pull-up
Nn3in  a3 q2 VSS VSS nmos_lvt l=20n nfin=1         $ minimum
Np3pre b3 PRE_OUT VDD VDD pmos_lvt l=20n nfin=2    $ precharge has the whole low phase
Nn3eva b3 a3 e3 VSS nmos_lvt l=20n nfin=2          $ as in flip-flop 1
Nn3clk e3 PRE_OUT VSS VSS nmos_lvt l=20n nfin=2    $ as in flip-flop 1
Np3out q3b b3 VDD VDD pmos_lvt l=20n nfin=2        $ drives flip-flop 1 only
Nn3out q3b PRE_OUT h3 VSS nmos_lvt l=20n nfin=2    $ two-high, as the pull-up
Nn3hld h3 b3 VSS VSS nmos_lvt l=20n nfin=2         $ two-high, as the pull-up

* state inverters
Npq1 q1 q1b VDD VDD pmos_lvt l=20n nfin=2          $ flip-flop 1's gate pair and the DIV buffer
Nnq1 q1 q1b VSS VSS nmos_lvt l=20n nfin=2          $ flip-flop 1's gate pair and the DIV buffer
Npq2 q2b q2 VDD VDD pmos_lvt l=20n nfin=1          $ minimum, three gate pairs
Nnq2 q2b q2 VSS VSS nmos_lvt l=20n nfin=1          $ minimum, three gate pairs

* swallow decode, MC = q1b (S0 q2 + S1 q2b) + S2 (q1b + q2b)
* S0 selects state 011, S1 selects 001 and 000, and S2 every state but 110
* and 111. These hold in both counter lengths, and S2 is never set with S0 or S1.
Npl1   low q1b VDD VDD pmos_lvt l=20n nfin=1       $ minimum, MC has a whole prescaler cycle
Npl2   pl1 S0 VDD VDD pmos_lvt l=20n nfin=1        $ minimum
Npl3   pl1 q2 VDD VDD pmos_lvt l=20n nfin=1        $ minimum
Npl4   low S1 pl1 VDD pmos_lvt l=20n nfin=1        $ minimum
Npl5   low q2b pl1 VDD pmos_lvt l=20n nfin=1       $ minimum
Nnl1   low q1b nl1 VSS nmos_lvt l=20n nfin=2       $ three-high pull-down
Nnl2   nl1 S0 nl2 VSS nmos_lvt l=20n nfin=2        $ three-high pull-down
Nnl3   nl2 q2 VSS VSS nmos_lvt l=20n nfin=2        $ three-high pull-down
Nnl4   nl1 S1 nl3 VSS nmos_lvt l=20n nfin=2        $ three-high pull-down
Nnl5   nl3 q2b VSS VSS nmos_lvt l=20n nfin=2       $ three-high pull-down
Nph1   high S2 VDD VDD pmos_lvt l=20n nfin=1       $ minimum
Nph2   ph1 q1b VDD VDD pmos_lvt l=20n nfin=1       $ minimum
Nph3   high q2b ph1 VDD pmos_lvt l=20n nfin=1      $ minimum
Nnh1   high S2 nh1 VSS nmos_lvt l=20n nfin=2       $ two-high pull-down
Nnh2   nh1 q1b VSS VSS nmos_lvt l=20n nfin=2       $ two-high pull-down
Nnh3   nh1 q2b VSS VSS nmos_lvt l=20n nfin=2       $ two-high pull-down
Npmc1  MC low VDD VDD pmos_lvt l=20n nfin=2        $ drives the prescaler modulus gate, about 0.5 fF
Npmc2  MC high VDD VDD pmos_lvt l=20n nfin=2       $ drives the prescaler modulus gate, about 0.5 fF
Nnmc1  MC low nmc VSS nmos_lvt l=20n nfin=3        $ two-high, wider than the pull-ups
Nnmc2  nmc high VSS VSS nmos_lvt l=20n nfin=3      $ two-high, wider than the pull-ups

* DIV buffer, DIV is q1, high for two or three prescaler cycles
* DIV carries the PFD's input and the routed logic's clock buffer and wire, about 3 fF in all.
* The single 3-fin inverter on q1b then took 43 ps to rise at ss, and still 21 ps at 10 fins,
* because q1b's own edge is slow, so DIV is buffered from q1 in two stages.
Npdiva divb q1 VDD VDD pmos_lvt l=20n nfin=3       $ about a third of the output stage
Nndiva divb q1 VSS VSS nmos_lvt l=20n nfin=3       $ about a third of the output stage
Npdiv  DIV divb VDD VDD pmos_lvt l=20n nfin=10     $ 15 ps edges at ss, no slower than before the logic's load
Nndiv  DIV divb VSS VSS nmos_lvt l=20n nfin=10     $ 15 ps edges at ss, no slower than before the logic's load

* wire loads
Cw_pu1 pu1 VSS {cwire}
Cw_pu2 pu2 VSS {cwire}
Cw_pu3 pu3 VSS {cwire}
Cw_pu4 pu4 VSS {cwire}
Cw_pd1 pd1 VSS {cwire}
Cw_pd2 pd2 VSS {cwire}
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
Cw_q1b q1b VSS {cwire}
Cw_q2 q2 VSS {cwire}
Cw_q3b q3b VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_q2b q2b VSS {cwire}
Cw_divb divb VSS {cwire}
Cw_low low VSS {cwire}
Cw_high high VSS {cwire}
Cw_pl1 pl1 VSS {cwire}
Cw_nl1 nl1 VSS {cwire}
Cw_nl2 nl2 VSS {cwire}
Cw_nl3 nl3 VSS {cwire}
Cw_ph1 ph1 VSS {cwire}
Cw_nh1 nh1 VSS {cwire}
Cw_nmc nmc VSS {cwire}

.ends dahtex_counters
