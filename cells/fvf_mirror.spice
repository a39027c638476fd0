* modified FVF current mirror, PMOS form, gain of two
.subckt fvf_mirror vdd vss in out vg vbn

* input device and its diode, M3 at four times M1's density
XM1 n2 n5 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XM3 in in n2 vdd sg13_lv_pmos w=2.5u l=2u

* feedback device, long for intrinsic gain
XM5 n5 vb5 in vss sg13_lv_nmos w=2u l=4u

* output device, two units of M1, with cascode at M3's density
XM2a n3 n5 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XM2b n3 n5 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XM4a out in n3 vdd sg13_lv_pmos w=2.5u l=2u
XM4b out in n3 vdd sg13_lv_pmos w=2.5u l=2u

* NMOS cascode bias: diode stack from a 0.5 uA vg copy
XMPn cn vg vdd vdd sg13_lv_pmos w=5u l=2u
XMNn  bn bn vss vss sg13_lv_nmos w=2u l=2u
XMNnc cn cn bn vss sg13_lv_nmos w=2u l=2u

* IB1, 0.5 uA out of the input node, cascoded
XMI1 i1 vbn vss vss sg13_lv_nmos w=2u l=2u
XMI1c in cn i1 vss sg13_lv_nmos w=2u l=2u

* IB2 reference: a cascoded vbn sink into a PMOS diode stack
XMR2 r2 vbn vss vss sg13_lv_nmos w=2u l=2u
XMR2c p2 cn r2 vss sg13_lv_nmos w=2u l=2u
XMPd p1 p1 vdd vdd sg13_lv_pmos w=5u l=2u
XMPdc p2 p2 p1 vdd sg13_lv_pmos w=5u l=2u

* IB2, 0.5 uA into n5, drain held at the diode's VSG
XMI2 i2 p1 vdd vdd sg13_lv_pmos w=5u l=2u
XMI2c n5 p2 i2 vdd sg13_lv_pmos w=5u l=2u

* M5 gate bias, about 0.15 V below vdd - VSG1, from a dense PMOS diode
XMB5 b5 vbn vss vss sg13_lv_nmos w=2u l=2u
XMPb vb5 vb5 vdd vdd sg13_lv_pmos w=2u l=2u
XMB5c vb5 cn b5 vss sg13_lv_nmos w=2u l=2u
.ends fvf_mirror
