* tsense top: PTAT core, OTA, start-up, modified FVF mirror, output stage, process monitor, power-down
.subckt tsense vdd vss en pm vout

Xpd vdd vss en enb vdds vg vbn iptat vout powerdown
Xcore vdds vss vg vk va vb vbn iptat ptat_core
Xota vdds vss vb va vg vbn ota
Xstart vdds vss vg vbn enb startup
Xmirror vdds vss iptat mout vg vbn fvf_mirror
Xout vdds vss mout vt vg vbn enb out_stage
Xmon vdd vdds vss en pm vg vk vt vout monitor

.ends tsense
