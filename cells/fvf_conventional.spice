* conventional FVF current mirror, PMOS form, gain of two
.subckt fvf_conventional vdd vss in out vg vbn

* M1 as in fvf_mirror, so the peer runs its 2 uA at the same density
XM1 n2 in vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* M3 as in fvf_mirror, at twice M1's density. Sharing M1's gate, it leaves
* M1 in triode with little voltage across it.
XM3 in in n2 vdd sg13_lv_pmos w=20u l=2u ng=2

* M2, two units of M1 for the gain of two
XM2a n3 in vdd vdd sg13_lv_pmos w=40u l=2u ng=4
XM2b n3 in vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* M4, two units of M3, so n3 sits at n2 and the copy keeps its ratio
XM4a out in n3 vdd sg13_lv_pmos w=20u l=2u ng=2
XM4b out in n3 vdd sg13_lv_pmos w=20u l=2u ng=2

* vg and vbn stay open, so the ports line up with fvf_mirror
.ends fvf_conventional
