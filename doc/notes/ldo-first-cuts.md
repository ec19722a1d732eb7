# Regulator: first cuts that failed

Every figure here comes from uncommitted work on 6b946f6, schematic with 0.15 fF wires, the regulator under its real load (bias, averaged ring reference, V2I with IRING held) at the top control, run by hand with the ldo bench's small-signal or start deck.

## A single-stage amplifier had no gain

The first amplifier was one stage: an rvt NMOS pair and PMOS loads, each stacked two high, with the output on the pass gate. The inputs sit 20 mV under VDD, so the tail sat at 0.384 V, and the pass gate needed 0.464 V. That left the pair 80 mV of drain, and the loop gain at 100 kHz was -1.8 dB at tt. The rail sat at 0.689 V against a reference of 0.677 V. The amplifier now has two stages. The pair drives wide slvt loads, whose small Vsg leaves it about 0.15 V, and a PMOS common source drives the pass gate from VDD, so the gate can sit wherever the pass device needs it. The loop gain is now 42 / 27 / 50 dB at tt / ss / ff.

## The hold-off device was on while enabled

The PMOS that holds the amplifier's output at VDD while disabled had its gate on the inverted enable, so it was on while enabled. It held the pass device off, and the rail sagged to 0.590 V at tt. Its gate is now on EN.

## A pass device too wide for the amplifier's range

With 40000 fins, the pass gate would have had to sit above what the stacked single stage could reach, and the rail stayed 5 mV under VDD at tt. The pass device has 12000 fins, which keeps it near weak inversion at ss's largest current with the gate near 0.48 V.

## The start stalled with the pass gate held low

While EN was low, an NMOS held the pass gate at VSS, so the rail sat at VDD. The start transient then stopped on a too-small time step just after EN's rise (10.03 ns, at the supply's node), and it did so with the 1 nH supply inductor replaced by a resistor as well. With the pass device held off instead (its gate pulled to VDD), the run completes at every corner and the rail starts in 0.31 / 0.48 / 0.19 µs.

## A reference pole at 9 kHz passed low-frequency tones

The first divider (300 kΩ and 9.7 MΩ with 56 pF) put the reference's pole near 9 kHz. A 100 kHz tone then reached the reference at a tenth of its size, and the rejection at 100 kHz read 16.7 dB at ff (with the amplifier's current doubled). The divider is now 1.03 MΩ and 33.3 MΩ with 150 pF, a pole near 1 kHz, and the rejection at 100 kHz is 40 / 28 / 36 dB.

## The settle divider's switch leaked into the reference at ss

With its own bottom switch on SETTLE, the fast divider's midpoint rose to VDD once SETTLE fell, 20 mV above the reference. The open PMOS switch then leaked across the slow divider's 1 MΩ, and at ss the rail sat 7.4 mV under VDD instead of 20 mV, with a worst rejection of 1.3 dB. The fast divider now stays on with EN, so its midpoint sits at the reference and the open switch has almost no voltage across it. That costs 21 µA, and the regulator's own current stays within 10.9% of the ring's.

## A ratio slip in the settle divider

The fast divider was first drawn as 1 kΩ over 33.3 kΩ, a ratio of 0.97085 against the slow divider's 0.97000. During SETTLE the reference then sat 0.6 mV high at tt, and the rail would have stepped by that much when SETTLE fell. It is now 1.03 kΩ over 33.3 kΩ.

## The rejection deck measured the open loop

The first rejection run left the loop-gain break in place, with SENSE grounded through 1 F for AC, so it measured the open loop: -21.8 dB worst at 100 kHz at tt. In the rejection run the break's inductor is now a short and its capacitor an open. The closed loop then gives 40 dB at 100 kHz at tt.
