# Swapped loop: no operating point with the behavioural ring

With the pump path on transistors and the ring as a phase integrator, the operating point failed at once.

Cause: the integrator is a current into a capacitor with no DC path, and its current is not zero at the preset control, so no DC solution exists. The behavioural deck had avoided this with `uic`.

Fix: the phase node is held at 0 for the operating point, like the filter nodes.
