* tsense top: PTAT core, OTA, start-up, modified FVF mirror, output stage, process monitor, power-down
.subckt tsense vdd vss en pm vout

Xpd vdd vss en enb vdds vg vbn iptat vout powerdown
Xcore vdds vss vg vk va vb vbn iptat ptat_core
Xota vdds vss vb va vg vbn ota
Xstart vdds vss vg vbn enb startup
Xmirror vdds vss iptat mout vg vbn fvf_mirror
Xout vdds vss mout vt vg vbn enb out_stage
Xmon vdd vdds vss en pm vg vk vt vout monitor

* Estimated wire loads on the nets that run to the blocks still on the schematic.
* va, vb and iptat lost theirs once the core was drawn, because the extracted
* core and mirror carry their wiring.
Cw_vg vg vss 20f
Cw_vk vk vss 15f
Cw_vbn vbn vss 30f
Cw_mout mout vss 15f
Cw_vt vt vss 15f
Cw_vout vout vss 20f
Cw_enb enb vss 10f
Cw_vdds vdds vss 50f
.ends tsense
