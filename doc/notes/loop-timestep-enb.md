# Whole loop: "timestep too small" at the bias enable node

The transient of the whole loop stopped after 0.6 ns with "Timestep too small; trouble with node xpll.xbias.enb". Gear integration, a shunt resistance and a tighter reltol did not help.

Cause: not found. The named node is a static inverter output, so it only marks where the solver gave up. The pump's bench showed the same stop on the IBCP node at a STEP change.

Workaround: the loop bench runs with `abstol=1e-10 vntol=1e-5`, which finishes. The figures of the loop are phase errors of tens of picoseconds and supply currents of milliamperes, both far above these tolerances.
