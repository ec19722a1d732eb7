* ff rscale=1.2 temp=-40.0 vdd=0.735
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40.0
.param vdd=0.735
.param rscale=1.2
.param cwire=1.5e-16
