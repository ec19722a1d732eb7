* two instances of one cell and a top cell
.subckt pump_leaf A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=2 $ pull-up
Nn Y A VSS VSS nmos_lvt l=20n
+ nfin=4
.ends pump_leaf
.subckt pump_top IN OUT VDD VSS
xfirst IN mid VDD VSS pump_leaf
xsecond mid OUT VDD VSS pump_leaf
Nbig OUT IN VSS VSS nmos_slvt l=20n nfin=16 $ wide
R1 OUT VSS 1k
.ends pump_top
