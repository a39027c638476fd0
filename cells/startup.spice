* static start-up for the PTAT core
.subckt startup vdd vss vg vbn enb

* weak pull-up on the sense node, six 10 um units in series (the model holds to 10 um).
* Its gates are on enb, so it is off in power-down.
XMPs1 p1 enb vdd vdd sg13_lv_pmos w=0.15u l=10u
XMPs2 p2 enb p1 vdd sg13_lv_pmos w=0.15u l=10u
XMPs3 p3 enb p2 vdd sg13_lv_pmos w=0.15u l=10u
XMPs4 p4 enb p3 vdd sg13_lv_pmos w=0.15u l=10u
XMPs5 p5 enb p4 vdd sg13_lv_pmos w=0.15u l=10u
XMPs6 sense enb p5 vdd sg13_lv_pmos w=0.15u l=10u

* vbn copy pulls sense low once the core runs
XMNs sense vbn vss vss sg13_lv_nmos w=8u l=2u

* Holds sense low in power-down, when vbn is clamped and XMNs is off. Three short
* devices in series, because one leaks 0.02 % of the pull-up current at fast and 85 degC.
XMNh1 sense enb h1 vss sg13_lv_nmos w=0.15u l=0.13u
XMNh2 h1 enb h2 vss sg13_lv_nmos w=0.15u l=0.13u
XMNh3 h2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* kick device, two 10 um units in series so the start-up current stays small
XMNk1 vg sense k1 vss sg13_lv_nmos w=0.15u l=10u
XMNk2 k1 sense vss vss sg13_lv_nmos w=0.15u l=10u
.ends startup
