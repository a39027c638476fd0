* process monitor and the output's mode switch
.subckt monitor vdd vdds vss en pm vg vk vt vout

* Mode select on the unswitched rail, so the switches stay defined in power-down.
* selb = not (en and pm), sel is its complement.
XMa1 selb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa2 selb pm vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa3 selb en sa vss sg13_lv_nmos w=0.3u l=0.13u
XMa4 sa pm vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi1 sel selb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi2 sel selb vss vss sg13_lv_nmos w=0.15u l=0.13u

* 2 uA PTAT feed, a vg copy cascoded on vk and switched between the two. One short
* device, not two of the core's 10/2 um units: their gate charge changes as they leave
* saturation, and at every mode change it kicked vg and through it the filter on mout,
* which then took 5.4 us to settle at the slow corner.
XMPa s1 vg vdds vdds sg13_lv_pmos w=10u l=1u ng=2
XMSf s2 selb s1 vdds sg13_lv_pmos w=2u l=0.13u
XMKa mg vk s2 vdds sg13_lv_pmos w=10u l=0.5u ng=2

* Monitor device at minimum length, because the readout's logic and switches that the
* index is meant to track are minimum-length devices, and their threshold carries the
* short-channel roll-off that a long device does not see. 2.6 um2 of gate for mismatch.
XMNm mm mm vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* replica diode on MNm and its follower, wide and 1 um long so the stack stays low
XMNr mg mg mm vss sg13_lv_nmos w=16u l=1u ng=2
XMNf fd mg vm vss sg13_lv_nmos w=16u l=1u ng=2

* Follower's drain switch. With its gate clamped the follower still leaked 0.3 uA
* into the vm clamp at fast and 85 degC in temperature mode.
XMFd fd selb vdds vdds sg13_lv_pmos w=2u l=0.13u

* Follower sink, two units for the replica's 2 uA, on a 1 uA bias diode of its own. A
* sink on vbn switched at its drain kicked vbn by 3 mV at every mode change.
XMBp b1 vg vdds vdds sg13_lv_pmos w=5u l=1u
XMBs b2 selb b1 vdds sg13_lv_pmos w=2u l=0.13u
XMBk nb vk b2 vdds sg13_lv_pmos w=5u l=0.5u
XMBd nb nb vss vss sg13_lv_nmos w=8u l=2u
XMSa vm nb vss vss sg13_lv_nmos w=8u l=2u
XMSb vm nb vss vss sg13_lv_nmos w=8u l=2u

* Off levels in temperature mode and power-down. Short devices in series, because one
* alone leaks up to 0.02 % of its net's current at fast and 85 degC in monitor mode, and
* three on nb, whose bias current is the smallest.
XMCg1 mg selb cg vss sg13_lv_nmos w=0.15u l=0.13u
XMCg2 cg selb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMCb1 nb selb cb1 vss sg13_lv_nmos w=0.15u l=0.13u
XMCb2 cb1 selb cb2 vss sg13_lv_nmos w=0.15u l=0.13u
XMCb3 cb2 selb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMCm1 vm selb cm vss sg13_lv_nmos w=0.15u l=0.13u
XMCm2 cm selb vss vss sg13_lv_nmos w=0.15u l=0.13u

* Output switches; no DC current flows through either. Two in series on the monitor's
* side would halve its leakage in temperature mode, but slowed the monitor's settling
* into the 2 pF load from 0.004 to 0.055 degC at the slow corner.
XMTn vt selb vout vss sg13_lv_nmos w=1u l=0.13u
XMTp vt sel vout vdds sg13_lv_pmos w=2u l=0.13u
XMMn vm sel vout vss sg13_lv_nmos w=1u l=0.13u
XMMp vm selb vout vdds sg13_lv_pmos w=2u l=0.13u
.ends monitor
