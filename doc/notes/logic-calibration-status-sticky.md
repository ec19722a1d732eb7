# Logic: CAL_DONE and CAL_FAIL were levels

CAL_DONE and CAL_FAIL were the sequencer's own levels, copied to STATUS. A new calibration cleared them, and a write of 1 did nothing, so an interrupt on either stayed asserted until the next restart and could not be acknowledged.

Fix: the sequencer counts ended calibrations (4 bits for each outcome) and the counts travel in the status word. The APB domain sets CAL_DONE or CAL_FAIL when its count moves and clears it on a write of 1, as LOL and REF_LOST are handled. A count survives PCLK being stopped, so a calibration that ends then still sets its bit once PCLK runs. In the logic bench, with the old registers, writing 1 left both bits set. With the new ones each bit stayed through writes of 0 and of the other bits, cleared on its own 1, and IRQ followed it (the bench as of revision 39f68c6).
