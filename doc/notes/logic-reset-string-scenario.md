# Reset test: the REF-still scenarios ran with REF running

The reset test reported `unknown_outputs = 0` for all three scenarios, but none of them had REF still. Icarus 13 cannot take a `case` over a string. Each run printed "VVP ERROR: %cmp/u operand width mismatch" on stderr, took the first branch (REF running) and exited with 0, and the runner read only stdout.

With the scenario chosen by if/else, REF held low gave 231 unknown-bit reports (RTL of revision 9273298). PRESETn started at 0, so it never made a falling edge, and the asynchronous resets of the REF domain never fired in simulation. REF held high escaped, because its rise at time 0 clocked the reset synchroniser while PRESETn was low. The RTL itself was right.

Fix: the runner passes the scenario as a number and the testbench chooses it by if/else. PRESETn starts high and falls 3 ns in. The testbench prints REF's edges from that fall, and the runner fails when a REF-still scenario saw any, when the running one saw none, or when vvp writes a line on stderr. All three scenarios now give 0 unknown outputs, with 291 REF edges in the running one and none in the other two (`signoff sim signoff/dahtex.toml reset -j 1` on revision 2a8ebd4).

The planted fault `reset_flop` takes the asynchronous reset off the destination register of the word crossings, so the REF domain's copy of the configuration is reset only on a REF edge. The new test reports PSEL_DIV and S[2:0] unknown during reset in both REF-still scenarios (4 outputs), and the old test, run on the same patched copy, gave 0.
