* placeholder
.subckt fvf_conventional vdd vss in out vg vbn
.ends fvf_conventional
