# PFD decks: no operating point at ff

pfd_overlap at ff with the PFD of e19fdfd stopped before its transient ("Transient op failed, timestep too small", trouble with node `xbias.enb`). The deck had only `method=trap maxstep=1p`, without the tolerances and the 1 GOhm shunt that the harness gives every other deck for the bias's enable node.

Fix: pfd_overlap, pfd_deadzone and cp_closed take `abstol=1e-10 vntol=1e-5 rshunt=1e9` as well. pfd_overlap then ran at tt, ss and ff with both the old and the new PFD, and its tt figures moved by less than 0.01 ps.
