* a cell without N devices
.subckt pump_passive A B
R1 A B 1k
C1 B 0 1f
Mold A B 0 0 nmos_lvt l=20n nfin=2
.ends pump_passive
