# Logic: one missing or extra REF edge was not a loss of lock

Once locked, the lock detector took a loss only when a window was off by 2 or more or DIV's phase against REF had moved by 2. One missing or extra REF edge moves the phase by one, and the loop then slips a DIV cycle back, so every window stayed within 1 and the phase within 1. LOCKED stayed high, and neither LOL nor REF_LOST was set, because the watchdog needs eight DIV cycles without REF.

The tolerance of one cycle bought nothing. The DIV count is read on REF's falling edge, 2 ns from every DIV edge in lock, so its phase moves only when a DIV edge crosses that falling edge. A locked loop has picoseconds of phase error and jitter, and lock is declared only after 1024 cycles with the phase exactly steady.

Fix: once locked, any move of the phase from where lock was declared is a loss of lock, checked on every REF cycle. The window check in lock is gone, because a window off by one already moves the phase. The new logic-bench cases leave out one REF pulse and add one 500 ps pulse in REF's low half, at tt and N = 25. With the old detector both stayed LOCKED without LOL. With the new one, LOL was set and the LOCKED pin fell 6 and 4 REF cycles after the change, and the loop relocked through ACQUIRE 5.2 and 5.1 us after it (RTL around the model, the bench as of revision 39f68c6).
