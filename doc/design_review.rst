Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no circuit
simulation. Each finding was worked through a concrete case, and the plan carries its fix. The
second table holds the cases of a later review of the same plan and the specification. A run
named as "to come" does not exist yet, and its finding stands on the open-items list
(``signoff/pending``) until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The bandwidth was set with the second-order formula. With the C2 pole and the PFD's
       half-period delay, the first values gave 14.5 MHz at typical, and 8% more loop gain
       passed 16 MHz.
     - serious
     - Loop sized on the full transfer: R = 4.2 kOhm, C1 = 32 pF, C2 = 0.4 pF a side, 75 uA
       at 2.0 GHz/V (11.2 MHz, 0.9 dB in the plan).
     - The model's bandwidth and peaking rows at every corner. ``tests/test_model_loop.py``
       checks the bandwidth against 2.98 wn at damping 1.3 and the design point's 11.2 MHz.
   * - R2
     - The ring's Kvco/f moves about 18% over corners, and a current table fitted at
       typical leaves that in, which gave 20.6 MHz.
     - serious
     - Kvco measured after the search with two counts at a held control step, and ICP
       scaled by it.
     - ``make sweep``: 8.71 to 14.15 MHz and at most 1.57 dB over loop gain and passives of
       +-20% (model). The logic-bench case with Kvco 18% off nominal moves ICP to 13 and 19.
   * - R3
     - With the passive spread the slowest band's low end rose to about 5.6 GHz at ff, and
       the fastest band fell to about 7.5 GHz at ss.
     - serious
     - A 6-bit bank with centres from 3.0 to 11.0 GHz at typical and about 8% of tuning a
       band.
     - The oscillator bench at tt, ss and ff (``band_overlap``, ``range_low``,
       ``range_high``), and ``make crossings`` (``doc/crossings.md``, schematic): at every
       crossing the bands reach 1.67 to 3.65 GHz at the low end and 9.2 to 12.35 GHz at the
       high end with at least 5.4% of overlap. The drift margin misses at ss with passives
       0.8 (-10.4%) and at ff with passives 1.2 (-0.17%), both listed as open.
   * - R4
     - Static phase error was budgeted with the reset overlap at typical. At ss the sum was
       11.1 ps.
     - serious
     - Budget made at ss, with the overlap at the switches held to 45 ps and the sources
       sized for 2.5% sigma.
     - The pump bench (``bench/pump.py``, schematic, 30 seeds) prints ``overlap_ps`` at the
       switches beside ``spe_ps``: 20.8, 27.4 and 16.3 ps at tt, ss and ff, with the PFD's
       devices doubled for matching. At the slow, cold crossing the overlap is 23.4 ps beside
       7.03 ps, and 27.5 ps at ss with passives 0.8 (``make crossings``).
   * - R5
     - A lock point away from the common mode turns the sources' output conductance into a
       differential error that the CMFB can't remove.
     - serious
     - Stacked source devices, and the term booked in the budget.
     - The pump bench at lock offsets of 0 and +-0.25 V differential (see case S3). The mean at
       +-0.25 V is systematic, 2.8 to 4.2 ps, from the switch gates' load on UP and DN, the dump
       buffers' offsets and the switches' thresholds, and the dump buffers run at 40 uA to
       keep it small (``doc/notes/pump-static-phase-error.md``).
   * - R6
     - The model comparison would count the transistors' static offset as model error.
     - serious
     - Each trace is compared less its own settled mean.
     - Unit tests of ``match_error_pct``: an offset trace passes, a trace with twice the
       loop gain fails. The loop bench compares the model with the transistors at every corner.
   * - R7
     - The ring's current moves 14 to 20% from 25 to 85 C, which rails the control.
     - serious
     - Temperature-compensated ring and floor currents, and a new search on loss of lock.
     - The oscillator bench runs every band that serves 5.0 to 7.0 GHz at a fixed code at -40
       and 125 C and at 0.665 and 0.735 V (``osc.drift_margin_pct``, see V1). ``make ramp``
       (``doc/ramp.md``) calibrates the model at one temperature end and ramps to the other at
       1 C/us both ways, at the worst lock points of the least-margin band of each corner: all
       12 runs hold, with at most 0.153 V of the 0.25 V tuning.
   * - R8
     - A count sampled on REF's rising edge, next to DIV's edge, reads 255 to 257 at random,
       so lock and loss of lock were unreliable.
     - serious
     - Count sampled on REF's falling edge, windows within +-1, a running sum within +-1.
     - Logic-bench cases with DIV's edges on REF's over 12 seeds, and a 0.3% frequency error
       that raises loss of lock after 2.06 us.
   * - R9
     - With REF stopped, the logic froze with LOCKED set.
     - serious
     - Registers on PCLK with an asynchronous reset, and a DIV-clocked watchdog for REF.
     - Logic-bench case that stops REF while locked, and the Icarus reset test with REF held
       still.
   * - R10
     - Bias noise reached the ring through its floor current at about -74 dBc/Hz at 1 MHz.
     - serious
     - The floor mirror's gate is low-passed below 100 kHz and its output device stacked.
     - The model bench's ``.noise`` from the bias through the V2I to IRING, its ``floor_noise``
       row at ss, and the jitter row. With Cfloor at 32 pF, S_I/I^2 at 1 MHz is 3.8e-16 per Hz
       at ss and 5.0e-16 at tt, set now by the floor mirror's output pair and by the beta
       multiplier through the V2I's ceiling gates (``doc/notes/v2i-floor-noise.md``).
   * - R11
     - The loop bench would not fit its time limit with the model's benches in front.
     - serious
     - 80 reference cycles (90 in the first loop), with the bench's time limit set from a
       measured 10 ns run.
     - The loop bench times its first 10 ns and prints the extrapolation
       (``extrapolated_minutes``).
   * - R12
     - S of 5 to 7 gives a wrong N with no warning.
     - minor
     - The register block saturates S at 4 and ICP at 1 and reads back what it stored.
     - Logic-bench case writing S = 5, 6 and 7 with each PSEL.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - S1
     - ICP scaled by nominal over measured Kvco keeps Kvco times Icp fixed, but the loop gain
       also divides by N. At N = 20 the gain is 25% high before any other spread.
     - serious
     - Scale ICP towards one constant by the difference of the two DIV counts at STEP 1 and
       2, which is already Kvco/N.
     - The model bench's bandwidth and peaking at N = 20, 25 and 28 with the code that the
       calibration gives, at every corner.
   * - S2
     - A search at -40 C followed by warming to 125 C moves the band centre by 8%, against
       a band that tunes about 8%, so lock is lost in service.
     - serious
     - Hold the total shift at a fixed code between any two allowed temperatures and
       supplies to 5%.
     - The project's row ``drift_margin`` (oscillator bench, every corner), which subtracts the
       move over temperature and supply from the tuning left after a search. The centres move
       1.3 to 3.7% (tt), 0.1 to 2.4% (ss) and 3.7 to 5.5% (ff) over temperature and 0.4 to 1.4%
       over supply. At ff the total reaches about 6%, over the 5% of the fix, but the bands
       that serve there tune widely enough that the margin is still 2.9%.
   * - S3
     - Static phase error was judged at lock offsets up to 0.1 V, while drift takes the
       control to about 0.25 V, where the systematic part grows to about 5.6 ps.
     - serious
     - Mismatch seeds at 0 and +-0.25 V differential, reporting the worst of the three.
     - The pump bench, ``static_phase_error`` at every corner: 5.70, 7.58 and 5.27 ps at tt,
       ss and ff (|mean| + 3 sigma, worst at +0.25 V, schematic). The ``dump_sense`` fault
       (one dump buffer sensing the other output) gives 15.5 ps at tt.
   * - S4
     - The band search starts while the low-passed floor current is still about 15% short,
       so it picks a band two steps off.
     - serious
     - Bypass the floor filter's resistor during BIAS, and leave BIAS only after the gate
       has settled at the slowest passives. The model used by the logic bench includes the
       floor's settling.
     - The settle bench's ``floor_settle`` row: with SETTLE high the ring current is within 1%
       of its final value 1.16 us after EN at ss, inside the BIAS state of 1024 REF cycles (4.1 us). The
       ``settle_gate`` fault (the bypass's gate on VSS) must fail it. The logic-bench case runs
       with the measured settling in the model.
   * - S5
     - A change of N while locked relocks in the old band without a search, leaving 1% of
       tuning for drift.
     - serious
     - Any change of PSEL or S in automatic mode asserts HOLD and enters SEARCH, then KVCO.
     - Logic-bench case that changes N by one while locked.
   * - S6
     - With the target just past a band's edge, the sequencer alternates between LOCKED and
       ACQUIRE and never searches.
     - serious
     - A second loss of lock goes to SEARCH unless lock has held for a set time (1 ms)
       since the first.
     - Logic-bench case with the target 0.1% out of reach. The lock rule now holds the running
       sum exactly over four windows, so the loop is never declared locked and ACQUIRE times out
       into SEARCH after 20 us (``doc/notes/logic-lock-slow-drift.md``). With the target 1% out
       of reach ACQUIRE times out too.

Review of the first loop and of the revised plan
------------------------------------------------

The first loop on transistors was read and measured on a clean clone (T1 to T4), and the
revised plan was then reviewed again by reading and hand calculation (V1 to V5 serious, M1 to
M4 minor).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T1
     - Short pulses carry the charge held on the off sources' drains, 1.3 to 2 times the DC
       current, so a loop sized from the DC current runs near 18 to 21 MHz.
     - serious
     - The pump's gain is the slope of its net charge per reference cycle against the REF to
       DIV offset, measured in transient with the PFD. The model and the current table take
       the slope.
     - The pump's charge slope beside its DC current at every corner, in the model and loop
       benches (``icp_slope_ua``, ``icp_dc_ua``, ``slope_over_dc``): 0.96 to 0.98 with the
       steered pump. The model's bandwidth row takes the slope.
   * - T2
     - Band 21 moves -14.4% and +17.7% between -40 and 125 C at a fixed code.
     - serious
     - See V1. The ring's floor now sums a current that rises with temperature (a copy of the
       beta multiplier) and one that falls (a Vgs over a resistor), less a supply trim
       (``doc/notes/ring-temperature.md``).
     - V1's row and the ramp run. Band 21 at tt moved 8.3% over temperature with the ring
       scaled and the old bias, and 0.09% at the compensation's first tuning.
   * - T3
     - The KVCO count started 64 cycles after a STEP change, before the ladder had settled C1.
     - serious
     - The sequencer waits 300 reference cycles (more than 6 R C1 at the slowest passives)
       before each count, and the model's calibration settles the same way.
     - The model's calibration settles the ladder with its measured resistance. The logic-bench
       case that counts after 16 cycles passes. The ring sees 72% of a step at once, so an early
       count costs about 0.5% of the difference against the 3.1% that would move ICP, and the
       case checks that each count starts the settle time after its step
       (``doc/notes/logic-kvco-count-before-ladder-settles.md``).
   * - T4
     - Benches started up to eight ngspice runs each, 48 on 8 cores.
     - serious
     - Under signoff every bench runs one ngspice at a time, because signoff already gives
       each bench and corner a core of its own.
     - ``spice.pool_size``: one ngspice run a bench under signoff. CI's time on a clean clone is
       recorded in the README.
   * - V1
     - After a search the tuning left on the far side (about 2% at ss) does not cover the
       drift between the temperature ends plus the supply range.
     - serious
     - A margin row for every band that serves 5.0 to 7.0 GHz, met by tighter compensation, a
       finer bank or wider tuning.
     - ``drift_margin`` (oscillator bench, schematic, ``python3 bench/osc.py`` by hand on
       revision 07f0068): 3.41%, 2.11% and 2.92% at tt, ss and ff (bands 24, 6 and 40), met at
       every corner. The ramp run (``make ramp``, model) holds at every corner both ways.
   * - V2
     - The loop-gain stack did not close within 20%: short counts, ladder steps that follow
       VDD, a pump slope that moves with the overlap, and a pump current that follows R.
     - serious
     - 4096-cycle counts, ladder steps from a bias current through a matched resistor, a
       pump reference that tracks R, and a pump whose slope stays within 5% of DC.
     - Pump benches at tt, ss and ff (``bench/cp_slope.sp``, ``cp_tap.sp``, ``cp_hold.sp``): slope
       0.96 to 0.98 of DC, Icp R within 3.2% over the corners and 2.2% over the passive
       spread, ladder steps 50.0 to 50.8 mV a side in operating points (51.25 mV, +2.5%, in the
       ff transient). The model's bandwidth and peaking at N = 20, 25 and 28 with the code
       that the calibration chooses, at every corner.
   * - V3
     - The ring's noise was budgeted at the thermal limit, 164 dB figure of merit.
     - serious
     - About 1 mW in the ring, or what the model shows for 3 ps.
     - The model's jitter row at every corner, with the ring's figure of merit beside it. The
       ring and V2I were scaled 3.5 times: the ring draws 0.81 mW at tt (model bench's
       ``ring_power_uw``), and the jitter is 1.51, 1.54 and 1.76 ps at tt, ss and ff (model
       bench in ``make wires`` at 0.15 fF, ``doc/margins.md``), against 2.06 to 2.17 ps before. The figure of merit from the
       kit's default noise is still 161.6 to 163.5 dB, so the ring's share is probably optimistic.
   * - V4
     - A REF dropout during a KVCO count set a wrong ICP with CAL_DONE and LOCKED reading good.
     - serious
     - REF_LOST during SEARCH or KVCO restarts the search, and a count difference outside 0.6
       to 1.6 times nominal ends in CAL_FAIL before any division.
     - Logic-bench cases with REF stopped during the search, during each count and for 0.1 us,
       and with a difference outside the window (a wrong table entry, Kvco times 0.5 and 1.8).
   * - V5
     - The loop bench did not fit CI's time once the model's block runs were added.
     - serious
     - The loop bench repeats only the held ring, the charge slope and the filter.
     - The loop bench's time inside a whole sign-off run and CI's time on a clean clone, in the
       README.
   * - M1
     - KVCO released HOLD from STEP 2.
     - minor
     - Return to STEP 0 and settle before release.
     - The sequencer returns to STEP 0 and settles before release (``doc/logic.md``), and the
       model's relock starts from the ladder's STEP 0 voltage.
   * - M2
     - One nominal count difference for the whole table corrects the band dependence twice.
     - minor
     - The table holds each band's own nominal difference.
     - The table holds each band's nominal at its own centre frequency
       (``doc/notes/calibration-table-nominal.md``), and the bring-up cases at N = 20 and 28 at
       every corner set the model's code.
   * - M3
     - The 6 R C1 settling left out the ladder tap's and hold switch's resistance.
     - minor
     - Both kept below R at 0.665 V, slow and cold.
     - ``bench/cp_tap.sp`` and ``bench/cp_hold.sp`` in ``make crossings``: at the slow, cold
       crossing the ladder is 1.99 kOhm and the worst tap 2.75 kOhm against R of 5.04 kOhm,
       and every crossing keeps both below R.
   * - M4
     - Any write of PSEL or S entered SEARCH, even with the same N.
     - minor
     - Only a change of the stored N does.
     - Logic-bench case that rewrites the same N while locked.

Review of the built specification
---------------------------------

Every row was met at tt, ss and ff on the project's own run of 8dc568e when the whole project was
read again as designers read it (netlists, decks, model, logic, flow and faults), with short runs
where a number was needed. The findings are X1 to X15. A finding whose fix is not built yet stands
on the open-items list under ``review_`` and its number.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - X1
     - The reset test's scenarios are chosen by a string case, which Icarus 13 cannot take, so
       all three ran with REF running and the REF-still cases were never seen.
     - serious
     - Scenario chosen without a string case, a real reset edge, a failure on any stderr line,
       REF's edge count printed, and a planted fault for the reset row.
     - The reset test picks its scenario by a number, PRESETn falls from high, any stderr line
       fails the run, and REF's edges are counted in each scenario (291, 0 and 0). The planted
       fault ``reset_flop`` takes the reset off the word crossing's destination register and
       leaves 4 outputs unknown in the REF-still scenarios, which the old test read as 0
       (``doc/notes/logic-reset-string-scenario.md``).
   * - X2
     - At ss with passives 0.8 the count difference is 0.53 of tt's, outside the old 0.6 to 1.6
       window, so the logic ends in CAL_FAIL though code 23 would serve.
     - serious
     - The table is gone. The code is the trim K over the difference, and a difference is
       plausible when that code lies in 1 to 31 before the clamp.
     - Logic-bench case ``bring_up_ss_passives_low_n20`` on that crossing's ring: a difference
       of 173 gives ICP 25, the model's code, and the loop locks (on the ring of 67c749a; on the ring
       reference's crossing run the difference is 510 and ICP 8, as the model's)
       (``doc/notes/logic-plausibility-window.md``).
   * - X3
     - One missing or extra REF edge in lock moves the count's phase by one, which the lock rule
       does not take as a loss.
     - serious
     - Any move of the count's phase in lock is a loss.
     - Logic-bench cases ``ref_edge_missing_while_locked_sets_lol`` and
       ``ref_edge_extra_while_locked_sets_lol``: LOL rises 6 and 4 REF cycles after the change,
       and the loop locks again in 5.2 and 5.1 µs (``doc/notes/logic-lock-one-cycle-slip.md``).
   * - X4
     - MANUAL written during SEARCH does not restart the sequencer, and the stored N is loaded
       only on the automatic path.
     - serious
     - A change of MANUAL restarts, and N is loaded on every calibration.
     - Logic-bench cases ``start_written_during_calibration_restarts_it``,
       ``enable_cleared_during_calibration_turns_off``, ``manual_written_during_calibration_restarts``
       and ``settle_written_during_calibration_is_used_next``, each written in SEARCH and in both
       Kvco counts (``doc/notes/logic-writes-during-calibration.md``). The planted fault
       ``kvco_live_difference`` scales the code from the live count difference. It is caught only
       where a plant's difference sits near a rounding edge: at ss, N = 25 on the first ring, by no
       case on the first ring reference, and by ``bring_up_ss_n20`` in CI's run of e8272d2 (see Y4).
   * - X5
     - With PCLK gated after lock, a second loss hangs the sequencer in KVCO waiting for a table
       entry across PCLK, and the LOCKED pin stands still.
     - serious
     - Everything the sequencer reads is kept in the REF domain, and LOCKED is a REF-domain
       flop.
     - Logic-bench case ``pclk_stopped_through_two_losses``: PCLK gated after lock, a loss and
       a second loss within 1 ms each relock with PCLK still stopped
       (``doc/notes/logic-pclk-gated.md``).
   * - X6
     - The 64-entry current table is 1,088 of the logic's 1,796 flops and sets most of the flow's
       time, while its codes are nearly constant.
     - serious
     - One 13-bit trim register K, whose reset value ``model/trim.py`` writes into
       ``rtl/dahtex_trim.svh`` from the pump and ladder results at tt. The logic is 3,017
       generic cells with 686 flops against 9,563 with 1,796, and the flow takes 33 minutes on
       one core against 69.
     - ``tests/test_calibration.py`` (the generator and the scaling), the logic bench's bring-up
       cases, and the flow bench.
   * - X7
     - The noise model lumps each stage's flicker into one modulation, so NMOS and PMOS flicker
       cancel between the ring's edges.
     - serious
     - Per-device flicker with its own ISF, summed over devices.
     - ``.noise`` keeps each of the stage's ten devices, and the 1/f³ term is the sum over
       devices of each one's ISF-weighted flicker. A symmetric test stage with equal NMOS and
       PMOS flicker gives the sum where the lumped form gave zero (``tests/test_noise.py``). The
       ring's 1/f³ corner about doubles, and the jitter moves by under 0.2%
       (``doc/notes/noise-ring-flicker-per-device.md``).
   * - X8
     - The model comparison starts from the transistors' first sample and removes each tail's
       mean, so a 25% loop-gain error passes the 20% row.
     - serious
     - Compare the traces directly with only a measured static offset, and print the bandwidth
       fitted from the transistor trace.
     - The comparison uses the two-run form's settling run from its first error on, less only
       the pump's zero-charge offset, and the loop bench prints the bandwidth and peaking of the
       linear loop fitted to that run beside the model's. Of the two self-made cases (the model's
       gain at 0.8 and 1.25 times against the same run), 0.8 fails at tt and ss and 1.25 fails at
       tt (20.1%) but passes at ss (19.5%), a listed miss (``doc/notes/loop-model-match.md``).
   * - X9
     - Jitter is judged at N = 25 only, and the ring's figure of merit is referred to VDD.
     - serious
     - Jitter at N = 20, 25 and 28 with each band's own ISF, the worst judged, and the figure of
       merit on the ring's own rail too.
     - The model bench prints the jitter at N = 20, 25 and 28, each from its own band's kicks
       and stage noise, and judges the worst. The ring's figure of merit is printed on VDD and
       on its own rail, about 2.5 dB higher (``doc/notes/model-jitter-every-n.md``).
   * - X10
     - The ring's current follows the resistors and its period the capacitors, so the passive
       crossings push the served codes to the bank's ends.
     - serious
     - A reference current that follows the bank's capacitors.
     - The ring reference, a block of its own, makes the floor from a Vgs and a supply trim across
       capacitors of the bank's kind switched at REF, so the ring's I/C no longer follows the
       passives. The bank shrank (unit 1.875 fF, fixed load 10 fF), and the band switches follow
       the bits' weights. The reference bench runs the switched block against its averaged view
       (``reference_ratio``) and with REF held low and high, and the planted fault
       ``reference_cap_kind`` (a capacitor that does not follow cscale) is caught at ss. The
       crossing runs are in ``doc/crossings.md``. The V2I's halves now follow the reference too,
       and every device that feeds IRING keeps at least 50 mV above Vdsat at 0.665 V and 125 C
       (``ring_headroom``, ``doc/notes/v2i-halves-from-ring-reference.md``). With REF held, a
       linear pull-down on the floor diode's node helps it slew Cfloor while SETTLE is high, so
       1.5 us after EN's rise the ring's current is 82% of its held level at ss-cold, where it was
       7% (``reference_held_low`` 0.145 at ss-cold, ``doc/notes/ring-reference-held-start.md``).
   * - X11
     - The static phase error is judged at code 16, where the calibration chooses 12 to 15.
     - serious
     - The pump bench at each corner's calibrated code and the lowest reachable one, and more
       output resistance in the sources.
     - The pump bench judges each corner's calibrated code and the lowest found at any corner or
       crossing. Raising the sources' output resistance did not help (a third stacked device left
       no headroom), and the dump buffers' gain error was the larger share of the error at the
       low codes, so the buffers were widened and cross-fed
       (``doc/notes/cp-dump-buffer-gain.md``). The 5 ps aimed at is not reached (``review_X11``).
   * - X12
     - Within a few ps of lock the pump's gain is up to 1.5 times the ±20 ps chord the model uses.
     - serious
     - Find and remove the kink, and feed the model the slope at the lock point.
     - Measured: the model bench and the loop bench print the slope over ±2 ps beside the ±20 ps
       chord and their ratio, and the model's loop transfer and jitter take the ±2 ps slope while
       relock keeps the chord (``doc/notes/pump-slope-at-lock.md``). The kink came from the
       switching edges' kicks on the steering drains, which the cascodes carried onto vbp and vbn
       for about 20 ps. With 2 pF on each line the ±2 ps slope is 1.009, 1.019 and 0.982 times the
       chord at tt, ss and ff (model bench, ``signoff sim`` on bc1114a), and the row
       ``lock_slope_ratio`` holds it within 0.9 to 1.1.
   * - X13
     - The PFD's complementary outputs are skewed, so each steering pair breaks before it makes.
     - serious
     - Matched stages off one node for each output and its complement.
     - OUTB comes from a pass gate that leads OUT and an inverter off OUT that lags it, and now
       crosses within 1.2 ps of OUT at every corner. The model and loop benches print each
       steering pair's make-before-break margin, which stays negative (``review_X13``,
       ``doc/notes/pfd-output-skew.md``). Steering gates made inside the pump from UP and a late
       copy of it made every pair overlap by 1.2 to 2.1 ps at tt, ss and ff, but took
       ``lock_slope_ratio`` to 1.132 at ss, so they were not adopted.
   * - X14
     - DIV's next stage, the logic, is missing from the loop and edge decks.
     - minor
     - Load DIV with the routed logic's pin and clock-tree capacitance.
     - ``flow/div_load.py`` reads DIV's load from the routed logic with OpenROAD (one BUFx8
       input and 1.34 fF of wire, 2.28 fF at the fast corner, CI's flow run of fd4c0de). Every
       deck with DIV carries it, and the counters' DIV driver is two stages, 3 and 10 fins
       (``doc/notes/divider-div-load.md``).
   * - X15
     - CI took 106 minutes against its 30-minute aim, and a slower machine timed out.
     - serious
     - The smaller logic (X6), the loop bench in the specification's two-run form with the
       whole transistor loop kept as ``make loop``, and shorter oscillator, model, pump and loop
       benches.
     - CI's time and each bench's time and CPU in the README, from one whole run on a clean
       clone.

Review of the ring reference and the crossings' repairs
-------------------------------------------------------

Revision 8715c22 was read with its netlists, logic, model bench and faults side by side, with the
figures of a clean-clone CI run of the same revision. The findings are Y1 to Y6. Those not listed
here stand on the open-items list until their fix is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - Y2
     - The V2I's halves take their ceilings from the beta multiplier and their gain from resistors,
       so their share of the ring current grows as 1/(rscale·cscale). S_I/I² at 1 MHz is 8.4e-16,
       3.5e-16 and 2.7e-15 /Hz at tt, ss and ff against a 4e-16 budget judged at ss alone, and the
       jitter at ff rose to 2.79 ps.
     - serious
     - The halves' currents from the ring reference, and the noise judged at every corner.
     - The V2I is one NMOS pair whose split tails take a filtered current from the floor's gate,
       into one PMOS mirror. S_I/I² is 4.81e-16, 3.66e-16 and 6.51e-16 /Hz and the jitter 1.54,
       1.44 and 1.63 ps at tt, ss and ff (model bench by hand). ``floor_noise`` is judged at every
       corner and is on the open items at tt and ff, where the sources' channel noise sets it
       (``doc/notes/v2i-halves-from-ring-reference.md``).
   * - Y5
     - CI took 62 minutes and 186 core-minutes: the flow routed alone on one core until 42
       minutes in, and the faults followed for 20 minutes, set by the pump fault's three model
       runs.
     - serious
     - The flow's detailed routing with more threads, and shorter benches under the faults.
     - The flow routes with NUM_CORES 4 under signoff (same routed result, 17 CPU minutes). The
       model bench's ripple run takes 10 ps steps with a 5 ps repeat, the pump's drift runs 10 ns
       steps, and the settle bench is split so that each reference fault reruns only its half
       (``doc/notes/ci-time-flow-threads.md``). CI on a clean clone of e8272d2 took 22 min 24 s and
       94.3 core-minutes, with every bench ended by 11.2 minutes. The model bench itself was not
       split, because the locked rows name all four of its figures.
   * - Y6
     - A 10 mV tone on VDD moved CLKOUT by 121 ps peak at 10 MHz on 8715c22 (ten-cycle deck run
       400 ns from lock), and no row judged supply noise.
     - serious
     - The paths measured one by one (``make supply``), then a regulator for the ring's current
       domain (``dahtex_ldo``), and a tone row on the whole loop beside the model's sum of paths.
     - ``supply_jitter`` (supply bench, every corner) and ``supply_tone_ps`` (tone bench, tt in CI,
       ss and ff by ``make tone``, ``doc/tone.md``): 9.57, 22.29 and 5.88 ps and 7.93 ps at tt in
       CI's run of 0bea655, against 69.3, 63.5 and 98.5 ps and 42.3 ps without the regulator. Both
       miss, and stand on the open items (``doc/notes/supply-paths.md``).

Review of the V2I on the ring reference, and of the revised plan
----------------------------------------------------------------

Revision 2c52dc3 was read with its changed netlists, notes, headroom and supply decks, and the
figures of a clean-clone CI run of the same revision; the revised plan (regulator, evidence, modes)
was read with the requirements. The findings are Z1 to Z14. Those not listed here stand on the
open-items list until their fix is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - Z1
     - No series regulator fits in the sources' stack: at 0.665 V and 125 C the floor's upper device
       leaves about 23 mV of dropout at ss, and the headroom deck put the ss-cold crossing's IRING on
       an operating point at 0.665 V and 125 C.
     - serious
     - The form chosen from every device's headroom (``doc/notes/ldo-form.md``): the sources' rail,
       about 20 mV below VDD, with a reference that is VDD through a matched-resistor divider
       filtered near 1 kHz. The headroom deck runs each crossing at its own supply and temperature.
     - ``ring_headroom`` now judges every device of the ring reference and the V2I that must be
       saturated, with the regulator's drop in the deck. The ring reference's feed and follower
       were reworked for it (``doc/notes/ring-reference-headroom.md``).
   * - Z2
     - The 2 ps supply row needs 28 to 31 dB on every path, and the baseline toned only the ring's
       domain.
     - serious
     - Every path measured (``make supply``) and summed through its own transfer, a sign-off bench
       for it, and a tone row on the whole loop.
     - ``supply_jitter`` (model, every corner) and ``supply_tone_ps`` (transistors, tt in CI). Both
       miss with the regulator as built (figures under Y6), and stand on the open items, with
       ``ldo_psrr`` and ``ldo_psrr_10mhz`` (7.6 to 14.2 dB and 8.3 to 21.9 dB against 20 and 30).
   * - Z3
     - At 1 MHz the ring current's noise is the channel noise of weak-inversion sources, whose
       floor 2q/I is 3.8e-16 /Hz at tt's current and 4.2e-16 at ff's, so floor_noise missed at tt
       and ff (4.81e-16 and 6.51e-16) whatever the arrangement, and the open item blamed ss's
       headroom.
     - serious
     - The ring's current domain (stages, bank, fixed loads, IRING decoupling, floor stack and
       V2I) scaled by two at constant current density, which keeps every Vdsat and V(IRING) and
       halves S_I/I². The filtered gates keep their share with R halved and C doubled.
     - ``floor_noise`` at every corner: 2.42e-16, 1.84e-16 and 3.29e-16 /Hz at tt, ss and ff in
       CI's run of 094da48, and 1.7e-16 to 3.3e-16 at the four crossings (``make crossings`` on
       83e429c); jitter 1.14, 1.09 and 1.27 ps; power 2.22 mW at tt against 1.29 mW before
       (``doc/notes/ring-current-domain-scaled.md``).
   * - Z4
     - A rail under part of a current family makes the supply gain about fifty times worse.
     - serious
     - The rail carries the ring reference (both views), the V2I and the ring's wells, so the
       floor's gate reference, its source and the supply trim move together.
     - The supply bench tones VDD into the regulator and reads the ring's current per volt of the
       rail alone (``rail_ghz_per_v_10mhz``, 2.1 GHz/V at tt, the same as the whole domain before).
   * - Z5
     - When SETTLE falls the floor steps by 0.74% at ss (gate leakage across Rfloor) and relaxes
       through Rfloor·Cfloor across the search and both Kvco counts, up to 2% of loop gain.
     - serious
     - Waited out. The sequencer keeps the loop held for FLOOR_WAIT REF cycles (32768, 131 us at
       reset) after SETTLE falls. No sound way was found to remove the leakage's drop, so the
       step keeps its old size with the wider floor (Rfloor halved).
     - ``floor_settled_at_fall_pct`` from the settle bench at every corner (0.43, 0.75 and 0.23%
       at tt, ss and ff in CI's run of 094da48). With the wait, about
       0.016% of the floor moves between the two counts at ss (fitted 52.5 us relaxation), about
       0.2% of loop gain. The logic bench's ``bias_settles_floor_before_search`` runs the reset
       value.
   * - Z6
     - A dropout comes straight off the V2I's input device, whose gate follows the pump's VDD/2.
     - serious
     - Ngmp is judged by ``ring_headroom`` with the regulator's drop in the deck.
     - ``ring_headroom`` (Ngmp about 102 mV at ss with the 20 mV drop).
   * - Z8
     - The regulator's own noise had no budget.
     - serious
     - A row for it, the regulator in the model bench's ``.noise`` of the ring current, and a curve
       of its own in the phase-noise plot. The reference is filtered near 1 kHz, and SETTLE switches
       a low-resistance copy of its divider in for the start.
     - ``ldo_noise_jitter`` (supply bench, every corner) and ``ldo_start`` (ldo bench).
   * - Z11
     - The ring's gain near 3.6 GHz/V makes the calibration pick codes 6 to 11, where half a step
       is up to 8.3% and the loop-gain stack reaches 25% against 20%.
     - minor
     - The pump's DAC at half the unit with a sixth bit (ICP[5:0], code 32 is 75 uA a source),
       carried through the logic, the registers, K (8397, 14 bits), the model and the benches.
     - The pump bench at each corner's code (16, 21 and 11 at tt, ss and ff) and at the lowest code
       found anywhere, static_phase_error 5.19, 7.99 and 4.86 ps in CI's run of 094da48. The largest rounding is 4.55% (ff, N = 20, code 11), and the
       stack in the datasheet sums to 19.3%.
