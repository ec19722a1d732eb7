# Swapped loop: a 10 ps step stopped at the first REF edge

With only the pump path on transistors there is no gigahertz node, so we tried a largest step of 10 ps. The run stopped with "timestep too small" in the reference driver at REF's first edge.

Fix: every form of the loop uses the same 2.5 ps largest step.
