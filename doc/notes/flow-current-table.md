# The current table set the flow's run time

The stock flow took 69 to 80 minutes on one core, most of it in detailed routing, because the logic had about 12,000 cells and 1,796 flops. Of those flops, 1,088 held the 64-entry current table, which also needed wide read multiplexers and two handshakes. Its entries were nearly the same for every band (code times nominal difference 4032 to 4355), so it bought no accuracy over a single number, and its per-band rounding alone added up to 4% of loop-gain error.

Fix: one 13-bit trim register K replaces the table, and the code is (2K + d) div (2d) from the Kvco count difference d. The division is a six-step restoring division that takes one subtractor. Yosys's generic synthesis (`synth -flatten`, read with slang) gives 9,563 cells with 1,796 flops for revision b243107 and 3,017 cells with 686 flops for 7abe8b6. On 7b53d14 (the same RTL) the flow maps the logic to 3,866 cells, the routed block has 5,445 standard cells without fillers, and the whole flow bench took 33 minutes of wall time and 33 CPU minutes on one core, 24 minutes of them in detailed routing.
