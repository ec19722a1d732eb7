* headroom deck, cut down
vdd VDD 0 {vdd}
xringref 0 EN 0 PCEIL PFLOOR VDD 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VDD 0 dahtex_v2i
xring IRING RINGOUT VDD 0 dahtex_ring
