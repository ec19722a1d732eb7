# BIAS state lengthened to 1024 reference cycles

The model's floor took 50 ns to settle with SETTLE high and 4 us without it, figures from before the bias had its bypass. The settle bench then measured the real floor (1 MOhm and 32 pF): within 1% 1.16 us after EN at ss, with a tail of about 230 ns, and 46 us through the resistor once SETTLE falls. With those time constants in the model (250 ns and 46 us) the logic bench failed four cases. At the end of a 512-cycle BIAS the floor was still 0.028% short. That is too little to move a band, but it kept settling through the slow filter during the Kvco counts, so at ss N = 28 and ff N = 25 the count difference came out 2 below the model's calibration, which takes the floor as settled. The same drift let the loop's frequency creep past the lock rule in the case whose target lies 0.1% beyond the band's reach, and the floor check before the search (within 0.01%) failed at 0.99972.

Fix: the sequencer's BIAS state is 1024 REF cycles (4.1 us), 16 of the floor's bypassed time constants, which leaves it within 1e-7 of its final value. Bring-up takes 2 us longer. With that change the logic bench has no failures (139 s, RTL on Verilator around the model). The settle bench's row holds the floor's 1% point to the BIAS state's 4.1 us.

A case that read STATUS as soon as the sequencer had entered ACQUIRE then saw KVCO. STATUS comes from the APB domain's copy, a handshake behind the sequencer, and the longer BIAS moved the poll onto that gap. The case now waits 16 REF cycles before reading.
