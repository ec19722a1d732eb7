# Logic: MANUAL written during a calibration

MANUAL set during SEARCH did not restart the sequencer. The search ran on with BAND forced to the register's code, so its counts were of the wrong band, and it could end in FAILED with HOLD high. The stored N was taken only on the automatic path, so after a manual bring-up it kept its reset value, and clearing MANUAL then looked like a change of N and started a search with no START.

Fix: the sequencer keeps the MANUAL value of its last restart, and a change of it restarts from any state after BIAS. Setting MANUAL goes straight to ACQUIRE with the register's codes, and clearing it starts the automatic calibration, on purpose now. Both paths take the stored N and MANUAL.

The logic bench writes START, EN, MANUAL and SETTLE in SEARCH and 1000 cycles into each Kvco count, at tt and N = 25. With the old sequencer MANUAL written in SEARCH left the state in SEARCH. With the new one every write ends in the state that the control logic's design notes give for it (RTL around the model, the bench as of revision 39f68c6).
