* Dahtex charge pump
.subckt dahtex_cp UP UPB DN DNB OUTP OUTN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 HOLD STEP0 STEP1 IBCP VDD VSS

* bias input, 1.25 uA a fin
Nbias2 IBCP IBCP biasmid VSS nmos_slvt l=20n nfin=8 $ 10 uA in, a stacked pair for a longer channel
Nbias1 biasmid IBCP VSS VSS nmos_slvt l=20n nfin=8 $ as the upper device
Cw_biasmid biasmid VSS {cwire}

* current DAC, 1.25 uA a code
Nbit0s dacsum ICP0 bit0d VSS nmos_lvt l=20n nfin=1 $ switch, carries at most 1.25 uA
Nbit0b bit0d IBCP bit0m VSS nmos_slvt l=20n nfin=1 $ one unit
Nbit0a bit0m IBCP VSS VSS nmos_slvt l=20n nfin=1 $ one unit
Nbit1s dacsum ICP1 bit1d VSS nmos_lvt l=20n nfin=1 $ switch, carries at most 2.5 uA
Nbit1b bit1d IBCP bit1m VSS nmos_slvt l=20n nfin=2 $ two units
Nbit1a bit1m IBCP VSS VSS nmos_slvt l=20n nfin=2 $ two units
Nbit2s dacsum ICP2 bit2d VSS nmos_lvt l=20n nfin=1 $ switch, carries at most 5 uA
Nbit2b bit2d IBCP bit2m VSS nmos_slvt l=20n nfin=4 $ four units
Nbit2a bit2m IBCP VSS VSS nmos_slvt l=20n nfin=4 $ four units
Nbit3s dacsum ICP3 bit3d VSS nmos_lvt l=20n nfin=2 $ switch, scaled with the bit
Nbit3b bit3d IBCP bit3m VSS nmos_slvt l=20n nfin=8 $ eight units
Nbit3a bit3m IBCP VSS VSS nmos_slvt l=20n nfin=8 $ eight units
Nbit4s dacsum ICP4 bit4d VSS nmos_lvt l=20n nfin=4 $ switch, scaled with the bit
Nbit4b bit4d IBCP bit4m VSS nmos_slvt l=20n nfin=16 $ sixteen units
Nbit4a bit4m IBCP VSS VSS nmos_slvt l=20n nfin=16 $ sixteen units
Nbit5s dacsum ICP5 bit5d VSS nmos_lvt l=20n nfin=8 $ switch, scaled with the bit
Nbit5b bit5d IBCP bit5m VSS nmos_slvt l=20n nfin=32 $ thirty-two units
Nbit5a bit5m IBCP VSS VSS nmos_slvt l=20n nfin=32 $ thirty-two units
Nenable vbp holdb dacsum VSS nmos_lvt l=20n nfin=16 $ cuts the whole DAC in hold, wide for a small drop
Cw_dacsum dacsum VSS {cwire}
Cw_bit0d bit0d VSS {cwire}
Cw_bit0m bit0m VSS {cwire}
Cw_bit1d bit1d VSS {cwire}
Cw_bit1m bit1m VSS {cwire}
Cw_bit2d bit2d VSS {cwire}
Cw_bit2m bit2m VSS {cwire}
Cw_bit3d bit3d VSS {cwire}
Cw_bit3m bit3m VSS {cwire}
Cw_bit4d bit4d VSS {cwire}
Cw_bit4m bit4m VSS {cwire}
Cw_bit5d bit5d VSS {cwire}
Cw_bit5m bit5m VSS {cwire}

* source reference, 40 uA at code 32
Nrefp1 refpmid vbp VDD VDD pmos_lvt l=20n nfin=64 $ sources are 1.875 times this
Nrefp2 vbp vbp refpmid VDD pmos_lvt l=20n nfin=256 $ four times wider, a self-cascode like the sources
Cw_vbp vbp VSS {cwire}
Cw_refpmid refpmid VSS {cwire}

* sink reference
Nfeed1 feedmid vbp VDD VDD pmos_lvt l=20n nfin=36 $ a little over half the sink reference, centres the balance at tt
Nfeed2 vbn vbp feedmid VDD pmos_lvt l=20n nfin=144 $ self-cascode, four times wider
Nrefn2 vbn vbn refnmid VSS nmos_lvt l=20n nfin=128 $ self-cascode, four times wider
Nrefn1 refnmid vbn VSS VSS nmos_lvt l=20n nfin=16 $ sinks are 1.875 times this
Cw_feedmid feedmid VSS {cwire}
Cw_vbn vbn VSS {cwire}
Cw_refnmid refnmid VSS {cwire}

* bias line capacitors
* Every switching edge kicks the steering switches' drain nodes, and the cascodes carried
* the kick onto vbp and vbn for about 20 ps, which steepened the charge slope near zero offset.
Cvbp vbp VDD {2p*cscale}
Cvbn vbn VSS {2p*cscale}

* common-mode feedback
* Each output has its own pair against VDD/2, and the two reference sides add
* their currents to the sink reference, so a high common mode strengthens the
* sinks. With two pairs a large differential swing cancels, where one pair
* sensing both outputs would read it as a common-mode shift. The sinks
* reach the outputs only while UP or DN is high, so in lock the loop acts in
* the reset overlap alone and is slow.
Ntailp1 tailpmid vbp VDD VDD pmos_lvt l=20n nfin=32 $ with the other tail, equal to the source reference, so the sinks can move 50% either way
Ntailp2 tailp vbp tailpmid VDD pmos_lvt l=20n nfin=128 $ self-cascode, four times wider
Nsensep VSS OUTP tailp VDD pmos_slvt l=20n nfin=8 $ wide for a small gate drive under the tail
Nrefsidep vbn vref tailp VDD pmos_slvt l=20n nfin=8 $ matched to the sense device
Ntailn1 tailnmid vbp VDD VDD pmos_lvt l=20n nfin=32 $ as the other tail
Ntailn2 tailn vbp tailnmid VDD pmos_lvt l=20n nfin=128 $ as the other tail
Nsensen VSS OUTN tailn VDD pmos_slvt l=20n nfin=8 $ as the other sense device
Nrefsiden vbn vref tailn VDD pmos_slvt l=20n nfin=8 $ matched to the sense device
Rreftop VDD vref {200k*rscale}
Rrefbot vref VSS {200k*rscale}
Cref vref VSS {100f*cscale}
Cw_tailpmid tailpmid VSS {cwire}
Cw_tailp tailp VSS {cwire}
Cw_tailnmid tailnmid VSS {cwire}
Cw_tailn tailn VSS {cwire}
Cw_vref vref VSS {cwire}

* dump buffers
* The sources never switch off. Between pulses each is steered into a dump node that
* a unity-gain buffer holds at its output's voltage, so its drain node does not move
* when the pulse starts. Each dump node takes one source and one sink, whose currents
* cancel between pulses, and its capacitor carries the other during a pulse.
* Any difference of a dump node from its output is shared onto the output at every edge.
* At 0.665 V the buffers' gain falls about 7% short of one over the outputs' +-0.125 V,
* and the two sides' errors add in the differential charge. The string between the dump
* nodes feeds each buffer's feedback gate 3% of the way toward the other dump node, which
* puts that gain back. It carries 0.25 uA at the +-0.25 V lock points.
Ntailpa tailpmid2 IBCP VSS VSS nmos_slvt l=20n nfin=32 $ 40 uA, four times the bias input
Ntailpb buftailp IBCP tailpmid2 VSS nmos_slvt l=20n nfin=32 $ stacked like the bias input
Ninpp bufmirp OUTP buftailp VSS nmos_slvt l=20n nfin=64 $ senses OUTP, a gate only, wide to leave the tail room at the low lock point
Nfbp dumpp fbgatep buftailp VSS nmos_slvt l=20n nfin=64 $ matched to the sense device
Nmirpd bufmirp bufmirp VDD VDD pmos_slvt l=20n nfin=16 $ mirror load, slvt for room at the high lock point
Nmirpo dumpp bufmirp VDD VDD pmos_slvt l=20n nfin=16 $ mirror load
Cdumpp dumpp VSS {1p*cscale}
Ntailna tailnmid2 IBCP VSS VSS nmos_slvt l=20n nfin=32 $ as the other buffer
Ntailnb buftailn IBCP tailnmid2 VSS nmos_slvt l=20n nfin=32 $ as the other buffer
Ninpn bufmirn OUTN buftailn VSS nmos_slvt l=20n nfin=64 $ senses OUTN, a gate only
Nfbn dumpn fbgaten buftailn VSS nmos_slvt l=20n nfin=64 $ matched to the sense device
Nmirnd bufmirn bufmirn VDD VDD pmos_slvt l=20n nfin=16 $ as the other mirror
Nmirno dumpn bufmirn VDD VDD pmos_slvt l=20n nfin=16 $ as the other mirror
Cdumpn dumpn VSS {1p*cscale}
Rgainp dumpp fbgatep {30k*rscale}
Rgainmid fbgatep fbgaten {940k*rscale}
Rgainn fbgaten dumpn {30k*rscale}
Cw_fbgatep fbgatep VSS {cwire}
Cw_fbgaten fbgaten VSS {cwire}
Cw_tailpmid2 tailpmid2 VSS {cwire}
Cw_buftailp buftailp VSS {cwire}
Cw_bufmirp bufmirp VSS {cwire}
Cw_dumpp dumpp VSS {cwire}
Cw_tailnmid2 tailnmid2 VSS {cwire}
Cw_buftailn buftailn VSS {cwire}
Cw_bufmirn bufmirn VSS {cwire}
Cw_dumpn dumpn VSS {cwire}

* UP source into OUTP
* The dummies leave their far end open because a device with source and
* drain on one node makes the kit model's thermal node singular.
Nupp1 uppmid vbp VDD VDD pmos_lvt l=20n nfin=120 $ 75 uA at code 32, sized for headroom at ss and code 63
Nupp2 uppdrain vbp uppmid VDD pmos_lvt l=20n nfin=480 $ four times wider for a self-cascode, Early voltage 2.6 V at ss at the high lock point, 8.2 V at the common mode
Nupps uppdrain UPB OUTP VDD pmos_slvt l=20n nfin=32 $ switch, about 30 mV at code 32
Nuppk uppdrain UP dumpp VDD pmos_slvt l=20n nfin=32 $ steers the source into the dump while UP is low
Nuppd OUTP UP upsourcedummy VDD pmos_slvt l=20n nfin=16 $ half-size dummy
Cw_upsourcedummy upsourcedummy VSS {cwire}
Cw_uppmid uppmid VSS {cwire}
Cw_uppdrain uppdrain VSS {cwire}

* UP sink out of OUTN
Nupns OUTN UP upndrain VSS nmos_slvt l=20n nfin=32 $ switch, about 30 mV at code 32
Nupnk dumpn UPB upndrain VSS nmos_slvt l=20n nfin=32 $ steers the sink into the dump while UP is low
Nupn2 upndrain vbn upnmid VSS nmos_lvt l=20n nfin=240 $ four times wider for a self-cascode, Early voltage 3.6 V at ss at the low lock point, 13 V at the common mode
Nupn1 upnmid vbn VSS VSS nmos_lvt l=20n nfin=30 $ 75 uA at code 32, n devices need fewer fins
Nupnd OUTN UPB upsinkdummy VSS nmos_slvt l=20n nfin=16 $ half-size dummy
Cw_upsinkdummy upsinkdummy VSS {cwire}
Cw_upndrain upndrain VSS {cwire}
Cw_upnmid upnmid VSS {cwire}

* DN source into OUTN
Ndnp1 dnpmid vbp VDD VDD pmos_lvt l=20n nfin=120 $ as in the UP source
Ndnp2 dnpdrain vbp dnpmid VDD pmos_lvt l=20n nfin=480 $ as in the UP source
Ndnps dnpdrain DNB OUTN VDD pmos_slvt l=20n nfin=32 $ as the UP switch
Ndnpk dnpdrain DN dumpn VDD pmos_slvt l=20n nfin=32 $ as the UP steering switch
Ndnpd OUTN DN dnsourcedummy VDD pmos_slvt l=20n nfin=16 $ half-size dummy
Cw_dnsourcedummy dnsourcedummy VSS {cwire}
Cw_dnpmid dnpmid VSS {cwire}
Cw_dnpdrain dnpdrain VSS {cwire}

* DN sink out of OUTP
Ndnns OUTP DN dnndrain VSS nmos_slvt l=20n nfin=32 $ as the UP switch
Ndnnk dumpp DNB dnndrain VSS nmos_slvt l=20n nfin=32 $ as the UP steering switch
Ndnn2 dnndrain vbn dnnmid VSS nmos_lvt l=20n nfin=240 $ as in the UP sink
Ndnn1 dnnmid vbn VSS VSS nmos_lvt l=20n nfin=30 $ as in the UP sink
Ndnnd OUTP DNB dnsinkdummy VSS nmos_slvt l=20n nfin=16 $ half-size dummy
Cw_dnsinkdummy dnsinkdummy VSS {cwire}
Cw_dnndrain dnndrain VSS {cwire}
Cw_dnnmid dnnmid VSS {cwire}

* hold clamps
Nclampp vbp holdb VDD VDD pmos_lvt l=20n nfin=2 $ keeps the sources off in hold
Nclampn vbn HOLD VSS VSS nmos_lvt l=20n nfin=2 $ keeps the sinks off in hold

* hold decode
xholdb HOLD holdb VDD VSS dahtex_cp_inv
xstep0b STEP0 step0b VDD VSS dahtex_cp_inv
xstep1b STEP1 step1b VDD VSS dahtex_cp_inv
xhighb HOLD STEP0 step1b highb VDD VSS dahtex_cp_nand3
xlowb HOLD STEP1 step0b lowb VDD VSS dahtex_cp_nand3
xmidb HOLD highb lowb midb VDD VSS dahtex_cp_nand3
xhigh highb high VDD VSS dahtex_cp_inv
xlow lowb low VDD VSS dahtex_cp_inv
xmid midb mid VDD VSS dahtex_cp_inv
Cw_holdb holdb VSS {cwire}
Cw_step0b step0b VSS {cwire}
Cw_step1b step1b VSS {cwire}
Cw_highb highb VSS {cwire}
Cw_lowb lowb VSS {cwire}
Cw_midb midb VSS {cwire}
Cw_high high VSS {cwire}
Cw_low low VSS {cwire}
Cw_mid mid VSS {cwire}

* hold ladder
* The steps are 50 uA of the bias current through 1.025 kOhm each side, so they follow
* the bias's reference voltage and not VDD. The divider holds the middle tap at VDD/2 and takes any
* difference of the two ladder currents. Every part is switched off while HOLD is low.
Nladrefa ladrefmid IBCP VSS VSS nmos_slvt l=20n nfin=8 $ 10 uA, as the bias input
Nladrefb ladrefsw IBCP ladrefmid VSS nmos_slvt l=20n nfin=8 $ stacked like the bias input
Nladrefs vladder HOLD ladrefsw VSS nmos_lvt l=20n nfin=4 $ ladder reference on in hold
Nladdioa ladgatemid vladder VDD VDD pmos_lvt l=20n nfin=4 $ diode of the top current
Nladdiob vladder vladder ladgatemid VDD pmos_lvt l=20n nfin=4 $ stacked like the top current
Nladclamp vladder HOLD VDD VDD pmos_lvt l=20n nfin=2 $ top current off out of hold
Nladtopa ladtopmid vladder VDD VDD pmos_lvt l=20n nfin=20 $ 50 uA into the top tap
Nladtopb laddertop vladder ladtopmid VDD pmos_lvt l=20n nfin=20 $ stacked for output resistance
Nladtops taphigh holdb laddertop VDD pmos_lvt l=20n nfin=16 $ switch
Nladbots taplow HOLD ladderbot VSS nmos_lvt l=20n nfin=16 $ switch
Nladbotb ladderbot IBCP ladbotmid VSS nmos_slvt l=20n nfin=40 $ 50 uA out of the bottom tap
Nladbota ladbotmid IBCP VSS VSS nmos_slvt l=20n nfin=40 $ stacked like the bias input
Rladhigh taphigh tapmid {1.025k*rscale}
Rladlow tapmid taplow {1.025k*rscale}
Nmidp midtop holdb VDD VDD pmos_slvt l=20n nfin=44 $ wider than the footer to centre the middle tap
Nmidn midbot HOLD VSS VSS nmos_slvt l=20n nfin=32 $ about 200 ohm, small against the divider
Rmidtop midtop tapmid {1.5k*rscale}
Rmidbot tapmid midbot {1.5k*rscale}
Cw_ladrefmid ladrefmid VSS {cwire}
Cw_ladrefsw ladrefsw VSS {cwire}
Cw_vladder vladder VSS {cwire}
Cw_ladgatemid ladgatemid VSS {cwire}
Cw_ladtopmid ladtopmid VSS {cwire}
Cw_laddertop laddertop VSS {cwire}
Cw_ladderbot ladderbot VSS {cwire}
Cw_ladbotmid ladbotmid VSS {cwire}
Cw_midtop midtop VSS {cwire}
Cw_midbot midbot VSS {cwire}
Cw_taphigh taphigh VSS {cwire}
Cw_tapmid tapmid VSS {cwire}
Cw_taplow taplow VSS {cwire}

* tap switches
xphigh OUTP taphigh high highb VDD VSS dahtex_cp_tg
xpmid OUTP tapmid mid midb VDD VSS dahtex_cp_tg
xplow OUTP taplow low lowb VDD VSS dahtex_cp_tg
xnhigh OUTN taphigh low lowb VDD VSS dahtex_cp_tg
xnmid OUTN tapmid mid midb VDD VSS dahtex_cp_tg
xnlow OUTN taplow high highb VDD VSS dahtex_cp_tg

.ends dahtex_cp

.subckt dahtex_cp_inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=2 $ static control, minimum useful size
Nn Y A VSS VSS nmos_lvt l=20n nfin=2 $ static control, minimum useful size
.ends dahtex_cp_inv

.subckt dahtex_cp_nand3 A B C Y VDD VSS
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 $ static control
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 $ static control
Npc Y C VDD VDD pmos_lvt l=20n nfin=2 $ static control
Nna Y A mid1 VSS nmos_lvt l=20n nfin=2 $ static control
Nnb mid1 B mid2 VSS nmos_lvt l=20n nfin=2 $ static control
Nnc mid2 C VSS VSS nmos_lvt l=20n nfin=2 $ static control
Cw_mid1 mid1 VSS {cwire}
Cw_mid2 mid2 VSS {cwire}
.ends dahtex_cp_nand3

.subckt dahtex_cp_tg A B ON OFF VDD VSS
Nn A ON B VSS nmos_lvt l=20n nfin=16 $ lvt, not slvt, to keep the off leakage onto the filter low
Np A OFF B VDD pmos_lvt l=20n nfin=16 $ as the n device
.ends dahtex_cp_tg
