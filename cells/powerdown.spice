* power-down: en's complement, the supply header and the clamps on the drawn cells' ports
.subckt powerdown vdd vss en enb vdds vg vbn iptat vout

* enb, the only logic, on the unswitched rail
XMip enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMin enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* header from vdd to the sensor's rail vdds. The kit's NMOS leaks about 0.25 nA per um
* at 1.2 V and 27 degC, so clamps alone leave tens of nA; a PMOS header leaks 100 times less.
XMh vdds enb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8

* clamps to vdds, long for low leakage at fast and 85 degC
XMcg vg en vdds vdds sg13_lv_pmos w=0.15u l=1u
XMci iptat en vdds vdds sg13_lv_pmos w=0.15u l=2u

* clamps to vss; the kit's NMOS leaks least at the shortest length, and two in series
* halve it again
XMcb1 vbn enb cb vss sg13_lv_nmos w=0.15u l=0.13u
XMcb2 cb enb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMco vout enb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends powerdown
