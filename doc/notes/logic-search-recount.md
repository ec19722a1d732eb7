# Logic bench: the search check ignored the logic's second count of a band

After the ring was scaled and compensated, the logic bench's `bring_up_tt_n20` case failed with "the model's search needs band 23, which the logic never counted" (cocotb on Verilator around the model, tt oscillator results of the compensated ring).

Cause: the sequencer counts the two neighbours of the binary result again, even where a binary step already counted one of them, and each 256-cycle window starts at another phase of DIV, so the two counts of one band can differ by one. The bench kept only the last count of each band, and the model's search replayed on those counts took another binary path at the step whose count had changed from 256 to 257. The logic was right.

Fix: the bench keeps every window in order, and the model's search (`calibration.search` with `recount`) counts the neighbours again as the logic does, so the replay sees the same windows in the same order.
