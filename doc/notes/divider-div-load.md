# Divider: DIV's load from the logic

DIV clocks the logic's Gray counter and watchdog as well as the PFD, but the benches carried only the PFD's input and 0.15 fF of wire on it. In the routed logic of commit fd4c0de (CI's flow run), DIV goes to one clock-tree buffer, a BUFx8 whose input is 0.80 fF at the slow Liberty corner and 0.94 fF at the fast one, over 1.34 fF of extracted wire. `flow/div_load.py` reads this with OpenROAD's `report_net` and writes `flow/div_load.txt`. Every deck with DIV now sets `cdiv_pins` and `cdiv_wire` from that file and loads DIV with `cdiv_logic`, whose wire part follows `cwire`, so doubling the wire loads doubles it too. At the corners' 0.15 fF that is 2.28 fF, several times the PFD's clock inverter.

With that load, the counters' 3-fin DIV inverter on q1b took 43.5 ps to rise and 32.2 ps to fall at ss (10 to 90%, div_count at N = 25, whose 1 fF stands in for the PFD), against 19.0 and 14.5 ps before. A wider single inverter hardly helped (26.8 ps at 6 fins, 21.4 ps at 10), because q1b's own edge is slow and every fin added to the DIV inverter loads it further. These three runs were a copy of div_count with the inverter's fins as a parameter, not kept.

Fix: DIV is buffered from q1 in two stages (3 and 10 fins), and q1's inverter has 2 fins in place of 1 because it now drives the buffer as well. q1b loses the DIV inverter's 6 fins and gains 2.

The figures below are schematic runs by hand (`python3 -m bench.spice bench/DECK.sp --corner CORNER`), before the change on f8b590e (div_count with its edge measure added) and after it on the tree committed with this note.

| Figure | Corner | Before, old load | After |
|---|---|---|---|
| DIV rise, div_count (ps) | ss | 19.0 | 14.9 |
| DIV fall, div_count (ps) | ss | 14.5 | 12.5 |
| DIV rise, div_count (ps) | ff | 9.8 | 7.7 |
| DIV fall, div_count (ps) | ff | 8.0 | 7.2 |
| DIV rise into the PFD, edge_slopes (ps) | ss | 13.1 | 12.9 |
| PRE_IN to DIV at N = 25, div_count (ps) | ss | 49.1 | 61.4 |
| PRE_IN to DIV at N = 25, div_count (ps) | ff | 30.1 | 37.8 |
| divider power at N = 25, div_count (mW) | ss | 0.0122 | 0.0127 |
| highest input counted, div_speed (GHz) | ss | 32 | 32 |
| highest input counted, div_speed (GHz) | ff | 40, the sweep's top | 40, the sweep's top |

The extra stage adds 7 to 12 ps from PRE_IN to DIV. That delay is inside the loop, so it moves no lock point, and the loop bench times DIV's first edge in its own run before it places REF. In the whole loop at tt (loop_transistor with REF held low for 5 ns, band 16, code 16) DIV's first edge came 12 ps later, with a 9.3 ps rise and an 8.2 ps fall against 9.5 and 7.6 ps before. The divider's highest input is unchanged, 2.7 times the 12 GHz that the architecture asks for at ss (36 GHz miscounted) and at least 3.3 times at ff.

edge_noise now holds the buffer's last stage at its switching point (the node `divb`) in place of q1b. Its output noise at DIV at ss, integrated over its 10 kHz to 1 THz sweep, fell from 8.0 to 4.5 mV rms, because the load narrows the stage's bandwidth. The model bench's jitter takes this with edge_slopes' slope, and was not run here.

## The PFD's own decks

The pump and charge-slope decks drive REF and DIV through two inverters each and take the offset between the two sources as the offset at the PFD. With only DIV's stand-in loaded, DIV arrived about 8 ps late, and the pump bench at ss read a static phase error of 15.2 ps, every lock offset's mean shifted by about -8 ps. Both stand-ins now end in the counters' 10-fin stage and both carry `cdiv_logic`, so their delays match again. A stand-in of that size with the load gave 12.0 ps rises and 9.5 ps falls at the PFD at ss, near the counters' own, where the old 4-fin stand-in gave 5.3 and 4.1 ps into the PFD alone (a deck of the stand-in and the PFD, run by hand and not kept).

The pump bench at ss (`signoff sim signoff/dahtex.toml pump --corner ss -j 1`) gave 7.5575 ps against 7.5655 ps on f8b590e, with a reset overlap of 27.41 against 27.43 ps. pfd_deadzone, pfd_overlap and cp_closed drive DIV from a single inverter, now of 10 fins and with the same load, and REF through 1 kOhm. They were not run again.

cp_slope at ss and its default 20 ps offset gave 1.2669 fC against 1.2698 fC, and a 26.65 ps overlap against 26.67 ps. The settling deck's DIV stand-in ends in the same stage and carries the load, while its REF stand-in does not, because the loop locks on the offset at the PFD. Run by hand at tt with the deck's defaults (80 cycles, code 16, a 200 ps lead, not the loop bench's calibrated run), it started 203.7 ps out against 198.7 ps, since DIV's stand-in is now 5 ps slower, and settled to -2.5 ps against -1.8 ps. Its last 43 cycles against 46 lay within 10 ps, in 3.5 against 3.2 CPU minutes.

## The stand-ins' first inverters

With the REF and DIV stand-ins of `cp_slope.sp` and `pump_edge.sp` ending in the 10-fin stage, the model bench's slope run at ff and +100 ps stopped at 5.14 ns on a too-small time step, "trouble with node refmid" (model bench at ff on the merged branch, before d3b39ad). refmid and divmid, the 4-fin first inverters' outputs, carried only the 10-fin gates and no wire. Fix: 0.15 fF of wire (cwire) on refmid and divmid in both decks, as on every other local net. The run then finished at ff, and the pump bench at ff gave 4.92 ps.
