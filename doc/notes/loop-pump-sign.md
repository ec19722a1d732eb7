# Loop bench: pump current read with the wrong sign

The first loop run printed a pump current of -78.7 uA at code 16 and then chose code 1.

Cause: ngspice gives the current of a voltage source flowing into its positive terminal, so the source holding OUTP reads positive when the pump charges OUTP. The bench subtracted the two outputs the other way round.

Fix: the current is (i(voutp) - i(voutn))/2, and the bench now fails when the UP current does not charge OUTP.
