* five-transistor OTA, NMOS input pair
.subckt ota vdd vss inp inn out vbn

* Input pair, 1.5 uA each, wide for weak inversion: the channel noise of the pair and of
* the load, referred to the input, falls as gm rises, and 240 um2 of gate holds the
* flicker down. A wider pair sits lower and leaves XM1 too little drain voltage at the
* slow corner and 1.08 V, where the supply shift then grows. More gate also loads vb,
* the core loop's second pole.
XM1 n1 inp tail vss sg13_lv_nmos w=96u l=2.5u ng=12
XM2 out inn tail vss sg13_lv_nmos w=96u l=2.5u ng=12

* PMOS load at the core's current density, so out balances at vg. 3 um long, because the
* pole at n1 sets the core loop's margin. A W/L of 5 or less would cut the load's noise,
* but the operating point then also solves with vg near vss and the core at over 100 uA,
* where the load cannot carry the tail.
XM3 n1 n1 vdd vdd sg13_lv_pmos w=22.5u l=3u ng=6
XM4 out n1 vdd vdd sg13_lv_pmos w=22.5u l=3u ng=6

* tail, three vbn copies narrowed to 6.75 um for 3 uA at typical, because its drain
* sits near 0.51 V against MNd's 0.2 V
XM5a tail vbn vss vss sg13_lv_nmos w=6.75u l=2u
XM5b tail vbn vss vss sg13_lv_nmos w=6.75u l=2u
XM5c tail vbn vss vss sg13_lv_nmos w=6.75u l=2u

* dominant pole on vg, about 4 pF to vdd
XCc vdd out cap_cmim w=51u l=51u
.ends ota
