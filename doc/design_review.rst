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
     - The loop bench prints the Kvco and pump current that the filter was sized from
       (``kvco_ghz_per_v``, ``icp_ua``). The model's bandwidth and peaking rows are to come.
   * - R2
     - The ring's Kvco/f moves about 18% over corners, and a current table fitted at
       typical leaves that in, which gave 20.6 MHz.
     - serious
     - Kvco measured after the search with two counts at a held control step, and ICP
       scaled by it.
     - To come: a model sweep of loop gain, passives and N, and a logic-bench case with Kvco
       18% off nominal. The loop bench already sets ICP from its measured Kvco and pump
       current the same way.
   * - R3
     - With the passive spread the slowest band's low end rose to about 5.6 GHz at ff, and
       the fastest band fell to about 7.5 GHz at ss.
     - serious
     - A 6-bit bank with centres from 3.0 to 11.0 GHz at typical and about 8% of tuning a
       band.
     - The oscillator bench at tt, ss and ff (``band_overlap``, ``range_low``,
       ``range_high``).
   * - R4
     - Static phase error was budgeted with the reset overlap at typical. At ss the sum was
       11.1 ps.
     - serious
     - Budget made at ss, with the overlap at the switches held to 45 ps and the sources
       sized for 2.5% sigma.
     - To come: the pump bench printing the overlap beside ``pump.spe_ps``.
   * - R5
     - A lock point away from the common mode turns the sources' output conductance into a
       differential error that the CMFB can't remove.
     - serious
     - Stacked source devices, and the term booked in the budget.
     - To come: the pump bench at lock offsets of 0 and +-0.25 V (see case S3).
   * - R6
     - The model comparison would count the transistors' static offset as model error.
     - serious
     - Each trace is compared less its own settled mean.
     - Unit tests of ``match_error_pct``: an offset trace passes, a trace with twice the
       loop gain fails. The comparison run itself is to come.
   * - R7
     - The ring's current moves 14 to 20% from 25 to 85 C, which rails the control.
     - serious
     - Temperature-compensated ring and floor currents, and a new search on loss of lock.
     - To come: the oscillator bench at a fixed code at both temperature ends, and a model
       run that ramps temperature while locked (see case S2).
   * - R8
     - A count sampled on REF's rising edge, next to DIV's edge, reads 255 to 257 at random,
       so lock and loss of lock were unreliable.
     - serious
     - Count sampled on REF's falling edge, windows within +-1, a running sum within +-1.
     - To come: logic-bench cases.
   * - R9
     - With REF stopped, the logic froze with LOCKED set.
     - serious
     - Registers on PCLK with an asynchronous reset, and a DIV-clocked watchdog for REF.
     - To come: a logic-bench case and the Icarus reset test.
   * - R10
     - Bias noise reached the ring through its floor current at about -74 dBc/Hz at 1 MHz.
     - serious
     - The floor mirror's gate is low-passed below 100 kHz and its output device stacked.
     - The bias block carries the filter. The ``.noise`` run and the jitter row are to come.
   * - R11
     - The loop bench would not fit its time limit with the model's benches in front.
     - serious
     - 90 reference cycles, with the bench's time limit set from a measured 10 ns run.
     - The loop bench times its first 10 ns and prints the extrapolation
       (``extrapolated_minutes``).
   * - R12
     - S of 5 to 7 gives a wrong N with no warning.
     - minor
     - The register block saturates S at 4 and ICP at 1 and reads back what it stored.
     - To come: a logic-bench case.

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
     - To come: the model's bandwidth and peaking at N = 20, 25 and 28 with the code that the
       calibration gives.
   * - S2
     - A search at -40 C followed by warming to 125 C moves the band centre by 8%, against
       a band that tunes about 8%, so lock is lost in service.
     - serious
     - Hold the total shift at a fixed code between any two allowed temperatures and
       supplies to 5%.
     - To come: an oscillator row at a fixed code over temperature and supply.
   * - S3
     - Static phase error was judged at lock offsets up to 0.1 V, while drift takes the
       control to about 0.25 V, where the systematic part grows to about 5.6 ps.
     - serious
     - Mismatch seeds at 0 and +-0.25 V differential, reporting the worst of the three.
     - To come: the pump bench.
   * - S4
     - The band search starts while the low-passed floor current is still about 15% short,
       so it picks a band two steps off.
     - serious
     - Bypass the floor filter's resistor during BIAS, and leave BIAS only after the gate
       has settled at the slowest passives. The model used by the logic bench includes the
       floor's settling.
     - To come: the bias block's bypass, and a logic-bench case.
   * - S5
     - A change of N while locked relocks in the old band without a search, leaving 1% of
       tuning for drift.
     - serious
     - Any change of PSEL or S in automatic mode asserts HOLD and enters SEARCH, then KVCO.
     - To come: a logic-bench case that changes N by one while locked.
   * - S6
     - With the target just past a band's edge, the sequencer alternates between LOCKED and
       ACQUIRE and never searches.
     - serious
     - A second loss of lock goes to SEARCH unless lock has held for a set time (1 ms)
       since the first.
     - To come: a logic-bench case with the target 0.1% out of reach.
