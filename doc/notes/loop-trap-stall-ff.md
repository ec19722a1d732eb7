# Whole loop at ff: trap stops at a DN edge

The whole loop's transient at ff (loop bench, `make wires` run at 0.15 fF, schematic) stopped 7.48 ns in on "Timestep too small; time = 7.48204e-09, timestep = 2.5e-24: trouble with node refmid", with trap at 2.5 ps and at 2 ps steps. A copy of that deck cut to 12 ns stops at the same point on one core in under a minute. This is a failure of the simulator's integration, not of the schematic or the device models, and its cause at device level is still open.

## Where it stops

Every stop met so far is at a DN edge, the second one in the run above. At the last accepted point the DIV flip-flop's DN output is halfway up (0.06 V to 0.34 V in one 2 ps step), driving the pump switches just before the PFD's reset. Nothing moves in the REF driver then, because REF rose 190 ps earlier. About 120 nodes alternate in sign from one step to the next at the microvolt level, and the currents of the REF source and of its supply alternate without decay between REF edges. That is trap ringing.

## The named node is not the cause

The reported step is ngspice's floor (1e-11 of the largest step) divided by 8, so Newton failed from 2 ps all the way down to 2e-23 s. At such a step the matrix is badly conditioned, every node fails the convergence test, and ngspice names the first one in netlist order. Each change ahead of the PLL in the deck moved the name and not the time:

| Change to the 12 ns deck | Stop | Named node |
| --- | --- | --- |
| none | 7.48204 ns | refmid |
| 50 Ohm between the REF source and the driver | 7.48204 ns | refsource |
| as above, and the driver's supply behind 1 Ohm with 1 pF | 7.48204 ns | vddref |
| PLL supply behind 0.1 Ohm with 100 pF (operating point with `noopiter`) | 7.48204 ns | vdd |
| REF from an ideal source, no driver | operating point failed | xpll.xbias.enb |

The bias is the first block in the PLL's netlist, so the earlier stops on its enable node (see the note on the loop's timestep and the bias enable node) were probably named the same way. The REF driver is not involved, so a more realistic driver can't mend the stop.

## What changes it

The stop stayed at 7.48204 ns with the KLU solver, with `itl4=100`, with `trtol=1000` (so the step is not cut by the truncation error) and with a stop and resume at 7.0 ns. With trap's `xmu` at 0.49 in place of 0.5, which adds a little damping, the same deck ran through 12 ns at 2 ps and at 2.5 ps. Switching `xmu` in the middle of the run showed that damping up to 7.0 ns alone, or from 7.47 ns on alone, was enough, and the alternating part of the supply current was four times smaller under damping.

With the floor filter of 32 pF and its bypass device in the bias (the working netlist, operating point with `noopiter`), the same deck at 25 ns gave:

| Method and step | Result |
| --- | --- |
| trap, 2.5 ps | stopped at 7.48 ns (second DN edge) |
| trap with `xmu=0.49`, 2.5 ps | stopped at 3.52 ns (first DN edge) |
| gear, 2.5 ps | stopped at 19.4 ns (fifth DN edge) |
| trap, 2 ps | 25 ns |
| trap with `xmu=0.49`, 2 ps | 25 ns |

So whether Newton fails at a DN edge depends on where the time points fall and on the integration's history, and no method passes every time. Small changes of the circuit do not move the stop (1 fF in place of the wire load on the DN dummies' floating nodes left it at 3.52 ns), while removing either pair of the pump's dummy switches, UP or DN, let the run pass. The dummies are therefore not singled out, and a short run of one dummy switch with a floating source and a 10 ps gate edge did not stop.

## Fix

The loop decks keep 2 ps steps at ff and 2.5 ps elsewhere. A loop deck whose transient stops on "timestep too small" is run again with trap at `xmu=0.49`, and only if that stops too, with gear. The operating-point method that converged is kept. The other corners still run plain trap, because they do not stop.

Damped trap stays close to plain trap, and gear does not. From the same tt deck over 12 ns:

| Run against trap at 2.5 ps | CLKOUT edge shift at 12 ns | Largest VCP difference |
| --- | --- | --- |
| trap at 2 ps | 2.3 ps | 0.8 mV |
| trap at 2.5 ps, `xmu=0.49` | 5.3 ps | 1.5 mV |
| gear at 2.5 ps | 77 ps, one output cycle fewer | 21 mV |

Gear slows the ring by about 1 %, while the held runs that calibrate the model run plain trap. That is the likely reason for the 15.8 % model match of the gear run at ff (the 0.30 fF run at ff, where trap went through, matched to 2.0 %).

## Whole loop at ff with the fix

With the working bias netlist the loop bench at ff (by hand, one run at a time) went through on plain trap at 2 ps, so neither retry was needed. Two held runs took their operating point with `noopiter`.

| Figure | Value |
| --- | --- |
| held_cycles | 37 |
| spur_dbc | -53.95 |
| match_error_pct | 3.92 |
| power_mw | 1.64 |
| transistor loop run | 24.6 min |
| whole bench | 34 min |
