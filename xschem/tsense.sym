v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tsense"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=pm dir=in sim_pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out sim_pinnumber=5}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {en} -74 -26 0 0 0.2 0.2 {}
T {pm} -74 14 0 0 0.2 0.2 {}
T {vout} 74 -6 0 1 0.2 0.2 {}
