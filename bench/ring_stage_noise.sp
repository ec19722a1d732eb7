* Dahtex ring stage output noise, the stage held at one point of its cycle
.param band=16 vin=0.35 vout=0.35 viring=0.4
.param g0={floor(band/1)-2*floor(band/2)} g1={floor(band/2)-2*floor(band/4)} g2={floor(band/4)-2*floor(band/8)}
.param g3={floor(band/8)-2*floor(band/16)} g4={floor(band/16)-2*floor(band/32)} g5={floor(band/32)-2*floor(band/64)}

Vsupply vdd 0 {vdd}
Vband0 band0 0 {g0*vdd}
Vband1 band1 0 {g1*vdd}
Vband2 band2 0 {g2*vdd}
Vband3 band3 0 {g3*vdd}
Vband4 band4 0 {g4*vdd}
Vband5 band5 0 {g5*vdd}

* input, output and current node held, the output's current sensed
Vin in 0 dc {vin} ac 1
Vout out 0 dc {vout}
Viring iring 0 dc {viring}
xstage in out iring band0 band1 band2 band3 band4 band5 vdd 0 dahtex_ring_stage
Hsense sense 0 vout 1

* the total, then each device's part
.control
noise v(sense) vin dec 5 10k 100meg 1
setplot previous
wrdata point0.txt onoise_spectrum onoise_n.xstage.npup1 onoise_n.xstage.npup2 onoise_n.xstage.npdn1 onoise_n.xstage.npdn2
.endc
.end
