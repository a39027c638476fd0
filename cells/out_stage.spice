* output branch, source follower and output filter
.subckt out_stage vdd vss in out vg vbn enb

* replica diode, 1 um and wide: deep weak inversion, DIBL kept low
XMNr in in nr vss sg13_lv_nmos w=40u l=1u ng=8

* Rout, 80 short rppd units of 0.5/1.95 um. Each unit's two contact heads (-950 ppm/K)
* are about 12 % of its resistance against the body's +170 ppm/K, which gives Rout / R1
* about -1.4e-4 per K and cancels the core's parabola. Swept over l at a fixed total, 1.95 um
* left the least fitted error over the three corners (0.023, 0.007 and 0.041 degC at tt,
* slow and fast, scratch tempsweep runs at commit 53f99c9), with 1.6 um and 2.5 um at 0.10 degC. The share of the heads sets the
* cancellation, so w only sets the count, and 0.5 um keeps it small.
XR0 nr r1 vss rppd w=0.5u l=1.95u
XR1 r1 r2 vss rppd w=0.5u l=1.95u
XR2 r2 r3 vss rppd w=0.5u l=1.95u
XR3 r3 r4 vss rppd w=0.5u l=1.95u
XR4 r4 r5 vss rppd w=0.5u l=1.95u
XR5 r5 r6 vss rppd w=0.5u l=1.95u
XR6 r6 r7 vss rppd w=0.5u l=1.95u
XR7 r7 r8 vss rppd w=0.5u l=1.95u
XR8 r8 r9 vss rppd w=0.5u l=1.95u
XR9 r9 r10 vss rppd w=0.5u l=1.95u
XR10 r10 r11 vss rppd w=0.5u l=1.95u
XR11 r11 r12 vss rppd w=0.5u l=1.95u
XR12 r12 r13 vss rppd w=0.5u l=1.95u
XR13 r13 r14 vss rppd w=0.5u l=1.95u
XR14 r14 r15 vss rppd w=0.5u l=1.95u
XR15 r15 r16 vss rppd w=0.5u l=1.95u
XR16 r16 r17 vss rppd w=0.5u l=1.95u
XR17 r17 r18 vss rppd w=0.5u l=1.95u
XR18 r18 r19 vss rppd w=0.5u l=1.95u
XR19 r19 r20 vss rppd w=0.5u l=1.95u
XR20 r20 r21 vss rppd w=0.5u l=1.95u
XR21 r21 r22 vss rppd w=0.5u l=1.95u
XR22 r22 r23 vss rppd w=0.5u l=1.95u
XR23 r23 r24 vss rppd w=0.5u l=1.95u
XR24 r24 r25 vss rppd w=0.5u l=1.95u
XR25 r25 r26 vss rppd w=0.5u l=1.95u
XR26 r26 r27 vss rppd w=0.5u l=1.95u
XR27 r27 r28 vss rppd w=0.5u l=1.95u
XR28 r28 r29 vss rppd w=0.5u l=1.95u
XR29 r29 r30 vss rppd w=0.5u l=1.95u
XR30 r30 r31 vss rppd w=0.5u l=1.95u
XR31 r31 r32 vss rppd w=0.5u l=1.95u
XR32 r32 r33 vss rppd w=0.5u l=1.95u
XR33 r33 r34 vss rppd w=0.5u l=1.95u
XR34 r34 r35 vss rppd w=0.5u l=1.95u
XR35 r35 r36 vss rppd w=0.5u l=1.95u
XR36 r36 r37 vss rppd w=0.5u l=1.95u
XR37 r37 r38 vss rppd w=0.5u l=1.95u
XR38 r38 r39 vss rppd w=0.5u l=1.95u
XR39 r39 r40 vss rppd w=0.5u l=1.95u
XR40 r40 r41 vss rppd w=0.5u l=1.95u
XR41 r41 r42 vss rppd w=0.5u l=1.95u
XR42 r42 r43 vss rppd w=0.5u l=1.95u
XR43 r43 r44 vss rppd w=0.5u l=1.95u
XR44 r44 r45 vss rppd w=0.5u l=1.95u
XR45 r45 r46 vss rppd w=0.5u l=1.95u
XR46 r46 r47 vss rppd w=0.5u l=1.95u
XR47 r47 r48 vss rppd w=0.5u l=1.95u
XR48 r48 r49 vss rppd w=0.5u l=1.95u
XR49 r49 r50 vss rppd w=0.5u l=1.95u
XR50 r50 r51 vss rppd w=0.5u l=1.95u
XR51 r51 r52 vss rppd w=0.5u l=1.95u
XR52 r52 r53 vss rppd w=0.5u l=1.95u
XR53 r53 r54 vss rppd w=0.5u l=1.95u
XR54 r54 r55 vss rppd w=0.5u l=1.95u
XR55 r55 r56 vss rppd w=0.5u l=1.95u
XR56 r56 r57 vss rppd w=0.5u l=1.95u
XR57 r57 r58 vss rppd w=0.5u l=1.95u
XR58 r58 r59 vss rppd w=0.5u l=1.95u
XR59 r59 r60 vss rppd w=0.5u l=1.95u
XR60 r60 r61 vss rppd w=0.5u l=1.95u
XR61 r61 r62 vss rppd w=0.5u l=1.95u
XR62 r62 r63 vss rppd w=0.5u l=1.95u
XR63 r63 r64 vss rppd w=0.5u l=1.95u
XR64 r64 r65 vss rppd w=0.5u l=1.95u
XR65 r65 r66 vss rppd w=0.5u l=1.95u
XR66 r66 r67 vss rppd w=0.5u l=1.95u
XR67 r67 r68 vss rppd w=0.5u l=1.95u
XR68 r68 r69 vss rppd w=0.5u l=1.95u
XR69 r69 r70 vss rppd w=0.5u l=1.95u
XR70 r70 r71 vss rppd w=0.5u l=1.95u
XR71 r71 r72 vss rppd w=0.5u l=1.95u
XR72 r72 r73 vss rppd w=0.5u l=1.95u
XR73 r73 r74 vss rppd w=0.5u l=1.95u
XR74 r74 r75 vss rppd w=0.5u l=1.95u
XR75 r75 r76 vss rppd w=0.5u l=1.95u
XR76 r76 r77 vss rppd w=0.5u l=1.95u
XR77 r77 r78 vss rppd w=0.5u l=1.95u
XR78 r78 r79 vss rppd w=0.5u l=1.95u
XR79 r79 vss vss rppd w=0.5u l=1.95u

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
