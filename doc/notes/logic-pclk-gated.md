# Calibration and LOCKED stalled with PCLK gated

With PCLK gated after bring-up, as many APB fabrics do, a second loss of lock or a change of N left the sequencer in KVCO with HOLD high, and the LOCKED pin stood still. The scaling step waited, with no time-out, for the searched band's table entry, which crossed into the APB domain and back through two handshakes, and LOCKED was made from the APB domain's copy of the state.

Fix: the table is gone, and the trim K travels to the REF domain with the rest of the configuration in one handshake, whose REF side keeps the last word it took, so nothing that the sequencer reads needs PCLK. The LOCKED pin is a REF-domain flop that the sequencer sets on entering LOCKED and clears on leaving it. While REF is missing the pin is held low from the DIV domain, and it stays low until the REF domain has answered the watchdog's loss toggle, because after REF returns the sequencer still reads LOCKED for the two cycles of its synchroniser.

In the logic bench on revision 7abe8b6 (RTL around the model) PCLK is gated after lock at tt and N = 25. A 20% step of the ring's centres for 100 REF cycles drops the pin, and the loop relocks through ACQUIRE 5.2 us later. A REF stop of 1 us within the next millisecond drops it again, and the sequencer searches, measures Kvco and relocks 53.1 us after REF returns, with the band and code of the model. PCLK did not move through either, and STATUS shows LOCKED, LOL and REF_LOST once it runs again.
