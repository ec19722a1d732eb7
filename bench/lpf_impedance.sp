* Dahtex loop filter impedance
Vsupply vdd 0 {vdd}
Iinp 0 outp dc 0 ac 1
Iinn 0 outn dc 0 ac 0
Rbiasp outp 0 1g
Rbiasn outn 0 1g
x1 outp outn vdd 0 dahtex_lpf

.control
ac dec 20 10k 10g
let zp = mag(v(outp))
let zn = mag(v(outn))
meas ac z_100khz_ohm find zp at=100k
meas ac z_1mhz_ohm find zp at=1meg
meas ac z_10mhz_ohm find zp at=10meg
meas ac z_1ghz_ohm find zp at=1g
meas ac crosstalk_10mhz_ohm find zn at=10meg
.endc
.end
