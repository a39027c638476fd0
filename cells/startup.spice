* static start-up for the PTAT core
.subckt startup vdd vss vg vbn

* weak pull-up on the sense node, about 0.1 uA
XMPs sense vss vdd vdd sg13_lv_pmos w=0.15u l=60u

* vbn copy pulls sense low once the core runs
XMNs sense vbn vss vss sg13_lv_nmos w=8u l=2u

* kick device, long so the start-up current stays small
XMNk vg sense vss vss sg13_lv_nmos w=0.15u l=20u
.ends startup
