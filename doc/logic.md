# Dahtex control logic

The control logic (`rtl/`, top module `dahtex_ctrl`) starts the PLL, picks the band, sets the pump current from a measured Kvco and watches lock. It has three clock domains. The registers sit on an APB target clocked by PCLK. The sequencer and the lock detector run on REF. A Gray counter of DIV edges and a reference watchdog run on DIV. PRESETn resets every domain at once, and each domain leaves reset on its own clock, so every output is known after reset even with REF or DIV still. Words cross between domains only through toggle handshakes (`dahtex_bundle`), apart from the DIV count, which is read in Gray code.

Everything the sequencer reads lives in the REF domain. The configuration and the pump-code trim K are copied there by one handshake whenever a register changes, and the REF side keeps the last word it took, so a firmware that gates PCLK after bring-up leaves calibration, relock and the LOCKED pin working. Status goes the other way to the APB domain's own copy, which catches up once PCLK runs again.

## Ports

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| PCLK, PRESETn | in | | APB clock, asynchronous reset (active low) |
| PSEL, PENABLE, PWRITE, PADDR[11:0], PWDATA[31:0] | in | PCLK | APB target |
| PRDATA[31:0], PREADY, PSLVERR | out | PCLK | PREADY is always high, PSLVERR flags an unmapped or misaligned address |
| REF | in | | 250 MHz reference |
| DIV | in | | divided ring clock |
| EN, SETTLE, HOLD, STEP[1:0], BAND[5:0], ICP[5:0] | out | REF | to the bias, pump and ring (HOLD also from the watchdog) |
| PSEL_DIV, S[2:0] | out | REF | divider setting, N = 4(5 + PSEL_DIV) + S |
| LOCKED | out | REF | the sequencer is in LOCKED, and no reference loss is waiting for the sequencer (also from DIV) |
| IRQ | out | PCLK | any enabled sticky STATUS bit |

## Sequencer

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| OFF | 0 | EN low, HOLD high at STEP 0 | EN is written 1 |
| BIAS | 1 | EN high, SETTLE high for 1024 REF cycles, then low for the floor wait (FLOOR_WAIT, 32768 REF cycles after reset), HOLD high throughout | START, once both have passed |
| SEARCH | 2 | HOLD high at STEP 0, BAND stepped | a band is chosen (KVCO), or CAL_FAIL (FAILED) |
| KVCO | 3 | HOLD high, STEP 1, then 2, then 0 | ICP is set (ACQUIRE), or CAL_FAIL (FAILED) |
| ACQUIRE | 4 | HOLD low | lock (LOCKED), or 5000 REF cycles (20 us) without it (SEARCH) |
| LOCKED | 5 | HOLD low | loss of lock (ACQUIRE), or a second loss within 1 ms of the first (SEARCH) |
| FAILED | 6 | HOLD high at STEP 0, CAL_FAIL set | START, or a change of N or MANUAL |

BIAS keeps SETTLE high for 1024 REF cycles (4.1 us) to bypass the floor filter's resistor. At ss the settle bench puts the ring current within 1% of its final value 1.16 us after EN. When SETTLE falls, though, the floor steps by 0.2 / 0.74 / 0.41% at tt / ss / ff (design review Z5), mostly from the floor's gate leakage across the filter resistor, and relaxes through the filter's 32 to 46 us. Left alone, that tail runs through the search and both Kvco counts and moves the count difference, and so ICP, by up to 2%.

So BIAS then waits with SETTLE low and the loop held for the floor wait, the FLOOR_WAIT field of the SETTLE register. Its reset value of 32768 REF cycles (131 us) is about 2.8 time constants at ss, which leaves about 6% of the step. SEARCH (or ACQUIRE in manual mode) starts two REF cycles after the wait ends, and a bring-up therefore takes about 135 us longer than the search and counts themselves. Firmware can shorten the wait, down to none with 0, when the floor filter is faster or the step has been booked elsewhere. The wait follows EN only, because SETTLE rises only in BIAS, and a restart from a later state goes straight to SEARCH.

The model settles the floor with a 250 ns time constant while SETTLE is high and 46 us once it is low, and it has no step when SETTLE falls, so in the logic bench the wait changes no count.

The search starts at band 32 and decides one bit per step, from bit 5 down. Each step waits 64 REF cycles for the ring to settle and then counts DIV over 256 REF cycles. A count above 256 means that the ring is too fast, so the bit is kept and a slower band (a higher code) is tried below it. The result and its neighbours are then counted again, and the one nearest 256 is taken, with ties going to the lower code. When even that count is more than 13 from 256, the search ends in CAL_FAIL.

KVCO holds the control at STEP 1, waits the settle time (SETTLE register, 300 REF cycles after reset) and counts DIV over 4096 REF cycles. It does the same at STEP 2. The difference of the two counts is Kvco/N in counts. The pump code is the trim K (TRIM register) over that difference, rounded half up:

    ICP = (2·K + measured) div (2·measured)

The quotient is found one bit a cycle by a restoring division, from 64 down to 1. A difference of zero or below, or a quotient outside 1 to 63, is one that the pump's codes cannot correct, and the calibration then ends in CAL_FAIL. Any other difference is used as it is, so the clamp to 1..63 of the model never acts in the logic. With the reset K of 8397, the model's typical ring at N = 25 gives a difference of 490 and (16794 + 490) div 980 = 17. A ring whose Kvco is 18% high gives 578 and code 15, and the ring at the crossing of slow transistors with passives 20% low gives 476 at N = 20 and code 18. The control is then returned to STEP 0 and settled again for the settle time before HOLD is released. The new ICP reaches the pump only at that release, so a calibration that is restarted never leaves a wrong code behind. The search and this arithmetic are exactly those of the calibration model, and the logic bench compares them.

A change of the stored N (not a rewrite of the same N) in automatic mode, from any state after BIAS, holds the loop and starts the search again. The comparison is on N itself, so PSEL 0 with S 4 and PSEL 1 with S 0 are the same N = 24. A reference loss during SEARCH or KVCO restarts the search as soon as REF is back, and START restarts it from any state after BIAS. In manual mode BAND and ICP follow the CTRL register, and the sequencer goes from BIAS (or any restart) straight to ACQUIRE. A change of MANUAL is a restart as well, from any state after BIAS, so setting it goes to ACQUIRE with the register's codes and clearing it starts a search without START. The stored N and MANUAL are taken at every restart, on the manual path as on the automatic one.

### Writes during a calibration

A write reaches the sequencer through the configuration handshake, within about 50 ns of the APB write. The state that each write leads to, from SEARCH or from either Kvco count, is:

| Write | Effect | Ends in |
|---|---|---|
| START | the search starts again from band 32 with the loop held | LOCKED, after a whole calibration |
| EN cleared | everything off, EN low, HOLD high at STEP 0 | OFF, until EN and START are written again |
| MANUAL set | the loop is released at once with BAND and ICP from CTRL | ACQUIRE, then LOCKED if the codes can lock |
| MANUAL cleared (from manual ACQUIRE or LOCKED) | automatic calibration, without START | LOCKED, after a whole calibration |
| SETTLE | no restart, the new settle time is used from the next settling on, and the floor wait from the next EN | LOCKED |
| DIVIDER with another N | the search starts again (automatic mode only) | LOCKED at the new N |

## Counting and lock

DIV drives a 16-bit Gray counter in its own domain. REF samples it on its falling edge through two flip-flops. In lock every DIV edge sits within picoseconds of a REF rising edge, so the falling edge is 2 ns from any DIV edge and the count reads the same every time.

Lock is declared after four 256-cycle windows that each count within 1 of 256, while the running sum of their differences stays exactly at its value where the four began. The running sum is DIV's phase against REF in whole cycles, and in lock it never moves, because the count is read 2 ns from every DIV edge. A steady frequency error above 1/1024 (0.098%) always slips a whole cycle within the four windows, so a loop whose control has clipped just short of the target is never declared locked and ACQUIRE times out. A smaller error can still qualify at some starting phases, and it then loses lock as soon as the phase moves (within 8 us at 0.05%), so either the ACQUIRE time-out or the second-loss rule sends it to SEARCH.

Once locked, any move of the phase from where lock was declared is a loss of lock. It is checked on every REF cycle, so a 0.3% frequency error is caught once DIV's edges have moved half a REF period onto the sampling edge (167 REF cycles, 0.67 us), and one missing or extra REF edge is caught within a few REF cycles, where the watchdog needs eight DIV cycles without REF. Such an edge moves the phase by one, and the loop then slips a DIV cycle back, so a rule with one cycle of tolerance never saw it. A locked loop cannot move the phase without a slip. The count changes its reading only when a DIV edge crosses REF's falling edge, which takes a phase error of half a REF period (2 ns), against the few picoseconds of error and jitter in lock. The window boundaries play no part, because the phase is the count less REF's own cycles and is compared on every cycle.

The watchdog counts DIV cycles in which REF's own 4-bit Gray count, brought into the DIV domain, has not changed. After eight such cycles REF is taken as lost. REF_LOST is set, LOL is set if the loop was locked, the LOCKED pin and bit fall, and HOLD is forced high so that the pump cannot run the ring down while REF is missing. HOLD is released again as soon as REF edges return, and the sequencer, which has stood still, takes the loss as a loss of lock (from LOCKED) or a restart (from SEARCH or KVCO). The REF domain answers each loss with a toggle back to the watchdog, and the LOCKED pin is held low until that answer arrives, because the sequencer still reads LOCKED for the two REF cycles that its synchroniser takes after REF returns.

## Registers

The register map is in the datasheet (`doc/datasheet.md`, section Registers). Four STATUS bits are sticky until a write of 1 to the bit, and a write of 0 leaves them as they are. Each is also an interrupt, enabled by the IRQ_ENABLE bit of the same position.

| Bit | Name | Set when |
|---|---|---|
| 1 | LOL | lock is lost in LOCKED, by the lock detector or by a loss of REF |
| 2 | REF_LOST | the watchdog takes REF as lost |
| 3 | CAL_DONE | a calibration ends with ICP set and the loop released |
| 4 | CAL_FAIL | a calibration ends in FAILED |

CAL_DONE and CAL_FAIL come from 4-bit counts of ended calibrations in the status word, so a calibration that ends while PCLK is stopped still sets its bit once PCLK runs again. A restart does not clear them.

The reset divider setting is N = 25, the SETTLE register resets to 300 settle cycles and a floor wait of 32768, and TRIM resets to K = 8397, so a bring-up at N = 25 with this design's loop needs no writes but CTRL with EN and then with EN and START. Otherwise it writes DIVIDER, SETTLE if either of its fields differs and TRIM if K differs, before EN, and then polls STATUS for LOCKED or CAL_FAIL. A write of SETTLE sets both fields, so firmware that changes one writes the other's value with it. Status reads come from the APB domain's own copy, so they work with REF stopped.

The code, wait and trim fields are:

| Register | Bits | Field | Reset |
|---|---|---|---|
| CTRL | 21:16 | MANUAL_ICP (0 is stored as 1) | 32 |
| SETTLE | 11:0 | REF cycles of settling at each STEP | 300 |
| SETTLE | 31:16 | FLOOR_WAIT, REF cycles with SETTLE low and the loop held at the end of BIAS | 32768 |
| STATUS | 29:24 | ICP | 32 |
| TRIM | 13:0 | K | 8397 |

The code times the difference stays near K whatever the band, N and corner, and that product sets Icp·Kvco/N, the loop gain. K is therefore chosen once for the loop filter: `python3 -m model.trim` (`make trim`) takes the typical corner's measured pump slope and ladder steps and finds the whole K that puts the model's bandwidth at 11.31 MHz, the geometric middle of the specification's 8 to 16 MHz, and writes it to `rtl/dahtex_trim.svh`, which the RTL includes as TRIM_RESET. The bandwidth goes nearly in proportion to K. In the model's loop at tt (`model/trim.py`), K of 6718 and 10076 (20% less and more) give 8.89 and 13.99 MHz. A filter of other values needs its own K, written to TRIM before START.

## Benches

| Bench | Command | Result |
|---|---|---|
| lint | `verilator --lint-only -Wall -Irtl rtl/*.sv` | no warnings |
| reset | `python3 bench/reset/run.py` | `unknown_outputs = 0` |
| logic | `python3 bench/logic/run.py` | one line a case, then `failures = N` |

The reset test runs `dahtex_ctrl` in Icarus with REF running, held low and held high, and DIV still. PRESETn starts high and falls 3 ns in, because a reset that starts low raises no edge and never fires an asynchronous reset in simulation. It checks every output bit for X and Z during reset, after release and while reading each register. The scenario is given to the testbench as a number (`+scenario=0`, 1 or 2), since Icarus 13 cannot take a `case` over a string and then runs the first branch for all three. Each run prints REF's edges from the fall of PRESETn, and the test fails when a REF-still scenario saw one, when the running one saw none, or when vvp writes anything on stderr.

The logic bench runs `dahtex_ctrl` on Verilator under cocotb. Firmware writes the registers over APB at 100 MHz, REF runs at 250 MHz, and DIV comes from the event-driven plant of the model, which gets the logic's outputs every half REF period. The plants are the three corners' measured rings and passives, with Kvco spread by ±18% and more, and rings reshaped for the out-of-reach cases. One plant is the crossing of slow transistors with passives 20% low, with the ring of its oscillator run in the crossings record (`doc/crossings.json`) and the ss pump and ladder moved to its resistors. In one case PCLK is gated after lock, and the bench then steps the ring's centres by 20% for 100 REF cycles and later stops REF for 1 us, watching only the LOCKED pin and the sequencer's state until both losses have relocked. Two cases leave out one REF pulse, or add a 500 ps pulse in REF's low half, in lock at tt and N = 25, and expect LOL, no REF_LOST and a relock through ACQUIRE. Four cases write START, EN, MANUAL and SETTLE in SEARCH and 1000 cycles into each Kvco count and expect the states of the table above. The START case, which ends in CAL_DONE, and the failed search, which ends in CAL_FAIL, also check that the bit stays set through writes of 0 and of the other bits and clears on its own 1, with IRQ following it. Every bring-up but one writes a floor wait of 64 REF cycles to keep the bench short, and the case on the floor's settling at ss runs the reset wait and checks that SETTLE stays low with HOLD high for it. A case that fails for a known reason is listed in the bench with that reason and printed as MISS. The bench compares the band against the model's search on the counts that the logic measured, after checking that each of those counts is the plant's count of DIV cycles rounded down or up. The model rounds its own counts down, and that can pick the other band of a near tie (at ss and N = 20, band 24 at 258.999 cycles against band 25 at 253.544), which the case then notes.
