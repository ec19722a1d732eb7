* ss cscale=0.8 rscale=0.8 temp=125.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 125.0
.param vdd=0.665
.param rscale=0.8
.param cscale=0.8
.param cwire=1.5e-16
