# Bias: floor reference copied from NMOS gates moved with the supply

The first summed floor reference took its two shares as NMOS copies hung on existing gates: one on NCEIL beside the beta multiplier's unit device, one on vres2 beside the falling reference's Vgs device, both draining into the floor diode. In operating points of the bias and V2I with IRING held at 0.42 V (tt, schematic, not a committed bench), the share copied from vres2 went from 16.5 to 21.5 uA over 0.665 to 0.735 V at -40 C and rose from 19.7 to 25.1 uA over -40 to 125 C at 0.7 V, while the reference it copied fell from 12.2 to 11.4 uA.

Cause: the copies sat at about VDD - 0.38 V on their drains, against the reference devices' own drain voltages, and at 20 nm near threshold DIBL sets the copy ratio. The falling share rose with temperature, so the floor could not be compensated.

Fix: PMOS copies of the two diodes (PCEIL and pref2), stacked two high, summed in an NMOS diode and turned round by a 1:1 stacked NMOS pair into the floor diode. The falling share then follows its reference.
