* Dahtex divider count at 6.25 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp -40
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param cwire=1.5e-16
