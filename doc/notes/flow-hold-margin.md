# Routed hold slack below the flow's repair margin

The flow repairs hold to a margin of 20 ps, but the flow bench's timing of the routed block found 13.9 ps of hold slack (CI's run on 8dc568e).

There were two causes. The timing script derates early paths to 0.95 and late ones to 1.05, and the flow's own repair never saw that derate. The repair also works on the global route's estimated parasitics, while the script times the routed block with its extraction. With the derate added to the SDC, the first flow run of revision 7abe8b6 ended at 16.5 ps at the fast corner. Eight endpoints were below 20 ps there: the removal checks of the two PCLK synchronisers that take REF's loss (16.5 and 19.2 ps) and six synchroniser and Gray-count paths within 0.5 ps of 20. After global routing the repair had found no hold violation at 20 ps, so the difference came from extraction.

Fix: the SDC carries the same 5% derate as the timing script, so the flow repairs against it, and the hold repair margin is 25 ps, so that 20 ps remain after extraction. On revision 7b53d14, which adds that margin, the routed block has 22.8 ps of hold slack at the fast corner and 71 ps at the slow one, and 461 ps of setup slack at the slow corner, with no route violations (flow bench, `signoff sim signoff/dahtex.toml flow -j 1`).
