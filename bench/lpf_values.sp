* Dahtex loop filter values as scaled at the corner
Vsupply vdd 0 {vdd}
x1 p n vdd 0 dahtex_lpf
Rloadp p 0 1k
Rloadn n 0 1k
Cw_p p 0 {cwire}
Cw_n n 0 {cwire}

.control
op
let resistor_p = @r.x1.r1p[resistance]
let c1_p = @c.x1.c1p[capacitance]
let c2_p = @c.x1.c2p[capacitance]
let resistor_n = @r.x1.r1n[resistance]
let c1_n = @c.x1.c1n[capacitance]
let c2_n = @c.x1.c2n[capacitance]
echo resistor_p = $&resistor_p
echo c1_p = $&c1_p
echo c2_p = $&c2_p
echo resistor_n = $&resistor_n
echo c1_n = $&c1_n
echo c2_n = $&c2_n
.endc
.end
