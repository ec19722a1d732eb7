# Routed hold slack below the 25 ps wanted

With a hold repair margin of 25 ps the routed block kept 22.8 ps of hold slack at the fast corner (revision 7b53d14), below the 25 ps that the flow was meant to leave.

Cause: the stock flow repairs hold only at clock-tree synthesis and after global routing, on estimated parasitics. Its detailed-routing stage repairs antennas but not timing, so the extraction of the routed block has the last word, and it takes a few picoseconds from the shortest paths (the synchronisers and the Gray-count sample). Whatever margin the repair aims at, the routed slack ends that much below it.

Fix: the repair aims above the 25 ps wanted after routing (HOLD_SLACK_MARGIN in the flow's configuration). With 30 ps on revision d684ca3 the flow bench (`signoff sim signoff/dahtex.toml flow -j 1`) gave 28.6 ps of hold slack at the fast corner and 83 ps at the slow one, 454 ps of setup slack at the slow corner, and no route violations. Synthesis gave 4,083 cells with 715 flops, and the routed block has 5,568 standard cells besides fillers and taps, 834 of them timing repair buffers. The run took 41.7 minutes of wall time and 40.6 CPU minutes on one core, 31 of them in detailed routing, on a machine shared with other simulations.

The margin has a cost in run time. A run of the same RTL and otherwise the same configuration with the margin at 25 ps, made right after it on the same shared machine in a copy of the project (`python3 flow/run.py --cores 1`), gave 23.4 ps of hold slack at the fast corner and 479 ps of setup slack, with 447 hold buffers inserted at clock-tree synthesis against 675 at 30 ps. It took 36.3 minutes (26.5 in detailed routing) against 40.6, so the 5 ps of margin cost about 4 CPU minutes of the flow, which lies on CI's longest path.

A third run in a copy on the same RTL, with the margin at 27 ps and everything else the same (`python3 flow/run.py --cores 1`, on the machine shared with three flows and two to four simulations), gave 25.4 ps of hold slack at the fast corner, 478 ps of setup slack and no route violations, with 534 hold buffers at clock-tree synthesis, in 34.6 CPU minutes. Each run lost 1.4 to 1.6 ps between the repair and the routed block, so the flow now aims at 27 ps, the least that leaves the 25 ps wanted. Two more copies of that run, one with the placement density at 0.45 and one with ROUTING_LAYER_ADJUSTMENT at 0.30, were stopped in the first detailed-routing pass, which had taken as long as in the plain run (9.4 minutes, 899 and 1004 violations after it), and are not adopted.

The routed slack still stays under the margin that the repair aims at. Closing that too would take a repair after detailed routing, on the extracted parasitics, with an incremental route after it.
