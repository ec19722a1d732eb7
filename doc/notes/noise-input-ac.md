# Block noise: an input source without an AC value aborts `.noise`

The noise run on the PFD's last stage stopped with "Too many iterations without convergence" and "noise simulation(s) aborted", right after ngspice warned that the input source had no AC value. The operating point itself had converged, so the message pointed the wrong way.

Fix: every source named as the input of a `noise` command in the block measurements carries `ac 1`. The input source only sets the input-referred spectrum, which we never read.
