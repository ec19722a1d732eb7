* ff
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.665
.param rscale=0.8
.param cscale=0.8
