# Plots

Every PNG here is generated from finished runs and committed with its generator. `doc/plots.py` (`make plots`, from a sign-off run's spec folder) makes the first three, and `flow/plot.py` makes the routed logic's plot from the flow's result.

| File | Run | Source |
|---|---|---|
| `tuning.png` | `bench/osc.py` at tt, ss and ff: every band at VCP - VCN = -0.25, 0 and +0.25 V | schematic |
| `lock_tt.png` | `bench/loop.py` at tt: the settling run (bias, PFD, pump and filter on transistors, ring and divider fitted to the oscillator deck) from a 200 ps phase error, with the model run from the same start | schematic and model |
| `phase_noise_tt.png` | `bench/model.py` at tt: the closed-loop phase noise of each source at the N with the largest jitter, and the integrated jitter | model, an estimate from simulated sensitivities and device noise with REF's edges noiseless and the ring reference's noise as its own curve |
| `logic_layout.png` | the flow bench: the control logic routed by the stock OpenROAD flow | routed layout |
| `supply.png` | `make supply` at tt, ss and ff: the output's peak deviation for a 10 mV tone on VDD against its frequency, every path summed, with the ring's regulator and with its rail tied to VDD | model, fed by block runs of the schematic |

The first three were made from CI's sign-off run on a clean clone of revision 0bea655, the layout from the flow bench of CI's run of 094da48 (the logic has not changed since), and `supply.png` by `python3 doc/plots.py --supply tt=build/supply-tt.txt --supply ss=build/supply-ss.txt --supply ff=build/supply-ff.txt` from `make supply` on 0bea655. The grey band of the tuning plot is the 5.0 to 7.0 GHz output range, and that of the lock plot is the 10 ps window of the lock rows.
