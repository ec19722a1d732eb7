# Calibration: the table's nominal counts were taken at N = 25

The first current table held each band's count difference at N = 25. Run through the model's search and KVCO counts on the committed oscillator results, the measured difference came out at 0.50 to 0.57 of nominal at ss (N = 25 and 28) and 1.98 at ff (N = 20), so the calibration ended in CAL_FAIL at three of the nine corner and N cases.

Cause: the difference is Kvco/N in counts, so a band that serves 5.0 GHz at N = 20 counts 25/20 times what the same band would at N = 25. The N factor stacked on the ring's own Kvco/f spread (-36% at ss, +23% at ff against tt) and left the 0.6 to 1.6 window.

Fix: each band's nominal difference is taken at the divide ratio that puts the band's own centre on N fREF, so the entry holds the band's Kvco/f and no N (`model/table.py`). The same nine cases now give 0.62 to 0.64 of nominal at ss, 1.00 at tt and 1.20 to 1.24 at ff, and the codes hold Icp Kvco / N at the design point. The ss ratio sits close to the window's lower end, because the ring's Kvco/f at ss is that far below tt.
