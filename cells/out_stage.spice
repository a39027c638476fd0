* output branch, source follower and output filter
.subckt out_stage vdd vss in out vg vbn enb

* replica diode, 1 um and wide: deep weak inversion, DIBL kept low
XMNr in in nr vss sg13_lv_nmos w=40u l=1u ng=8

* Rout, ten rppd units like R1's
XR0 nr r1 vss rppd w=1u l=34u
XR1 r1 r2 vss rppd w=1u l=34u
XR2 r2 r3 vss rppd w=1u l=34u
XR3 r3 r4 vss rppd w=1u l=34u
XR4 r4 r5 vss rppd w=1u l=34u
XR5 r5 r6 vss rppd w=1u l=34u
XR6 r6 r7 vss rppd w=1u l=34u
XR7 r7 r8 vss rppd w=1u l=34u
XR8 r8 r9 vss rppd w=1u l=34u
XR9 r9 vss vss rppd w=1u l=34u

* Output filter, 20 pF of cap_cmim on the node above Rout (13,300 um2). An sg13_lv_nmos
* capacitor would take an eighth of the area and keep 95 % of its capacitance at the slow
* corner and -20 degC, but its gate leaks about 100 nA at fast and 85 degC against 0.4 nA.
XCf1 in vss cap_cmim w=57.7u l=57.7u
XCf2 in vss cap_cmim w=57.7u l=57.7u
XCf3 in vss cap_cmim w=57.7u l=57.7u
XCf4 in vss cap_cmim w=57.7u l=57.7u

* follower, two units of MNr at the same density and source voltage
XMNfa nd in out vss sg13_lv_nmos w=40u l=1u ng=8
XMNfb nd in out vss sg13_lv_nmos w=40u l=1u ng=8

* Regulated drain cascode. MNa holds nd one VGS above the follower's source, so the
* follower keeps its drain-source voltage over supply and temperature. A plain cascode
* passes 30 mV/V of MNfc's own drain sensitivity to nd, which moved vout by 0.4 mV.
XMNfc vdd nk nd vss sg13_lv_nmos w=80u l=1u ng=8
XMNa nk nd out vss sg13_lv_nmos w=4u l=2u
XMKq nk vg vdd vdd sg13_lv_pmos w=5u l=4u

* nk clamp for power-down, returned to the follower's source, which the mode switch
* ties to vout in power-down and the power-down cell clamps to vss. Its source sits at
* the follower's source in normal operation, so it leaks almost nothing.
XMKc nk enb out vss sg13_lv_nmos w=0.15u l=0.13u

* follower sink, eight vbn units, 8 uA at typical
XMS1 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS2 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS3 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS4 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS5 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS6 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS7 ns vbn vss vss sg13_lv_nmos w=8u l=2u
XMS8 ns vbn vss vss sg13_lv_nmos w=8u l=2u

* Sink cascode on a bias of its own. The strong-inversion diode puts ns at 0.14 to
* 0.21 V, near MNd's drain and clear of the output at the slow corner and -20 degC.
XMSc out ncs ns vss sg13_lv_nmos w=32u l=1u ng=4
XMSq ncs vg vdd vdd sg13_lv_pmos w=5u l=4u
XMSb ncs ncs vss vss sg13_lv_nmos w=0.3u l=8u
.ends out_stage
