* five-transistor OTA, NMOS input pair
.subckt ota vdd vss inp inn out vbn

* input pair, 1.5 uA each, wide for weak inversion and low offset
XM1 n1 inp tail vss sg13_lv_nmos w=16u l=4u ng=2
XM2 out inn tail vss sg13_lv_nmos w=16u l=4u ng=2

* PMOS load at the core's current density, so out balances at vg. 4 um long, because
* the load's channel-length modulation sets how far the offset follows vdd.
XM3 n1 n1 vdd vdd sg13_lv_pmos w=30u l=4u ng=6
XM4 out n1 vdd vdd sg13_lv_pmos w=30u l=4u ng=6

* tail, three vbn copies narrowed to 6.9 um for 3 uA at typical, because its drain
* sits near 0.45 V against MNd's 0.2 V
XM5a tail vbn vss vss sg13_lv_nmos w=6.9u l=2u
XM5b tail vbn vss vss sg13_lv_nmos w=6.9u l=2u
XM5c tail vbn vss vss sg13_lv_nmos w=6.9u l=2u

* dominant pole on vg, about 4 pF to vdd
XCc vdd out cap_cmim w=51u l=51u
.ends ota
