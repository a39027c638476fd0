v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tsense.sym} 0 0 0 0 {name=X1}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l1 lab=0}
C {devices/ipin.sym} -100 -20 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -100 20 0 0 {name=p3 lab=pm}
C {devices/opin.sym} 100 0 0 0 {name=p4 lab=vout}
