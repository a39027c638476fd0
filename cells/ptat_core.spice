* delta-VBE core, 1:8 npn13G2, rppd R1
.subckt ptat_core vdd vss vg va vb vbn iptat

* PMOS sources, 1 uA a unit, L=2u for ro, W/L=5 keeps them near weak inversion
XMP1a va vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMP1b va vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMP1c va vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMP2a vb vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMP2b vb vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMP2c vb vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* Q1 alone, Q2 as eight separate units so each draws its own mismatch
XQ1 va va vss vss npn13G2
XQ2a vr vr vss vss npn13G2
XQ2b vr vr vss vss npn13G2
XQ2c vr vr vss vss npn13G2
XQ2d vr vr vss vss npn13G2
XQ2e vr vr vss vss npn13G2
XQ2f vr vr vss vss npn13G2
XQ2g vr vr vss vss npn13G2
XQ2h vr vr vss vss npn13G2

* R1, two rppd units of 34 squares, the same unit as Rout
XR1a vb vm vss rppd w=1u l=34u
XR1b vm vr vss rppd w=1u l=34u

* bias copy, 2 of the 3 uA, its drain lifted near vb by XMNdx so its VSD follows MP2's
XMPca vx vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMPcb vx vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMNdx vx vx vc vss sg13_lv_nmos w=16u l=2u ng=2

* NMOS diode stack: vbn at the bottom, cascode bias vc above it; 4 um cascodes for ro
XMNda vbn vbn vss vss sg13_lv_nmos w=8u l=2u
XMNdb vbn vbn vss vss sg13_lv_nmos w=8u l=2u
XMNdca vc vc vbn vss sg13_lv_nmos w=16u l=4u ng=2
XMNdcb vc vc vbn vss sg13_lv_nmos w=16u l=4u ng=2

* mirror input sink, its drain held at MNd's VGS by the matched cascode
XMNca nc vbn vss vss sg13_lv_nmos w=8u l=2u
XMNcb nc vbn vss vss sg13_lv_nmos w=8u l=2u
XMNcca iptat vc nc vss sg13_lv_nmos w=16u l=4u ng=2
XMNccb iptat vc nc vss sg13_lv_nmos w=16u l=4u ng=2
.ends ptat_core
