# Ring: first stages too weak for the headroom

The first ring, with stacked 8-fin inverters, needed V(IRING) above 0.7 V to carry only 0.1 mA, which leaves the V2I no headroom.

Fix: 96-fin slvt stacks, which hold V(IRING) near 0.42 V at 0.4 mA.
