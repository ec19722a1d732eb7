# Ring reference: the switched run's start with the rail free

The reference bench and the model bench's ripple run start the switched ring reference from the averaged view's operating point, with the reference's nodes and PFLOOR held by `.ic`. Once the ring reference sat on the regulator's rail, CI's run of 1ce39fa found no operating point for that start at ff in either bench: gmin and source stepping failed and the transient stopped with "timestep too small" at EN. tt and ss started. The rail was the one node of the family left free, so the solver had to find the regulator's high-gain loop around a set of clamped nodes.

The final operating point now prints VREG beside the reference's nodes, and the switched run holds it with the others (`TOP_NODES` in bench/osc.py). The same deck at ff, with VREG held at its operating value, started and gave a switched current of 1.4831 mA, and `signoff sim ... reference --corner ff` gave reference_ratio 1.0059 (uncommitted on 1ce39fa, schematic). CI's run of 0bea655 passed both benches at every corner.
