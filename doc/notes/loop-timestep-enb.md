# Whole loop: "timestep too small" at the bias enable node

The transient of the whole loop stopped with "Timestep too small; trouble with node xpll.xbias.enb", first at tt after 0.6 ns and later at ff at the first DIV edge (3.97 ns). At ff the operating point of the pump current deck failed on the same node. Gear integration, a tighter reltol, more Newton iterations (itl4) and a larger capacitance on that node did not help. With rvt devices in the enable inverter the trouble moved to the bias's degeneration node, so the named node only marks where the solver gave up.

Workaround: every loop deck runs with `abstol=1e-10 vntol=1e-5 rshunt=1e9` and a largest step of 2.5 ps. The operating point and the first 8 ns at ff then finish. The loop's figures are phase errors of picoseconds and supply currents of milliamperes, far above these tolerances, and 1 GOhm on a node is far below any leakage that matters. The pump's bench showed the same stop on the IBCP node at a STEP change, which is still open.
