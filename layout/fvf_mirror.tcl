# Draws the modified FVF mirror, fvf_mirror, from the kit's generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fvf_mirror.tcl < /dev/null

source layout/common.tcl

set ::prefix mirror

proc draw_fvf_mirror {} {
    # Row centres. The PMOS rows have their gate contacts below the diffusion,
    # row D on both sides. Contacts sit 2.38 um apart at l = 2 um.
    set p2 2.38
    set yD 0.0
    set yB 10.0
    set yA [expr {$yB + 11.5}]
    set yC [expr {$yA + 8.6}]
    set yTop [expr {$yC + 3.8}]
    set yMid [expr {$yB + 5.65}]
    set xL -20.5
    set yM5 [expr {$yB - 4.0}]
    set yMB [expr {$yM5 + 3.0}]
    set yM6 [expr {$yMB + 2.4}]

    set pmos10 {w 10 l 2 topc 0 botc 1}
    set pmos5 {w 5 l 2 topc 0 botc 1}
    set nmos4 {w 4 topc 1 botc 1}

    load mirror_work

    # row A: M1 and M2 interdigitated with a dummy at each end
    device rowa pmos 0 $yA [dict merge $pmos10 {nf 14}]

    # Row B: M4, M3, M4 between dummies, then MPy2. M3 and M4 share no source
    # or drain, so each unit is an island 1.2 um from the next contact.
    device d1 pmos -15.47 $yB [dict merge $pmos10 {nf 1}]
    device m4l pmos -10.70 $yB [dict merge $pmos10 {nf 2}]
    device m3 pmos -4.74 $yB [dict merge $pmos10 {nf 2}]
    device m4r pmos 1.22 $yB [dict merge $pmos10 {nf 2}]
    device d2 pmos 5.99 $yB [dict merge $pmos10 {nf 1}]
    device mpy2 pmos 13.2 $yB [dict merge $pmos10 {nf 4}]

    # row C: MB5p and MPn, MPd MI2 MI2c, MPy1
    device mb5p pmos -14.0 $yC [dict merge $pmos5 {nf 2}]
    device mi2 pmos -1.0 $yC [dict merge $pmos5 {nf 3}]
    device mpy1 pmos 6.5 $yC [dict merge $pmos5 {nf 1}]

    # M5 under its replica MB5r, then MB6
    device m5 nmos $xL $yM5 {w 2 l 4 nf 1 topc 1 botc 0}
    device mb5r nmos $xL $yMB {w 2 l 4 nf 1 topc 0 botc 1}
    device mb6 nmos $xL $yM6 {w 1 l 4 nf 1 topc 0 botc 1}

    # row D: MNnc MNn MI1, MI1c, MR2c, MR2 MY; cascodes abut on a shared contact
    device mnn nmos -16.33 $yD [dict merge $nmos4 {l 2 nf 3}]
    device mi1c nmos -8.38 $yD [dict merge $nmos4 {l 4 nf 2}]
    device mr2c nmos 1.86 $yD [dict merge $nmos4 {l 4 nf 2}]
    device mr2 nmos 8.62 $yD [dict merge $nmos4 {l 2 nf 2}]

    # XCm over the PMOS rows; n5 reaches its bottom plate through via stacks
    device xcm cap_cmim -9.0 [expr {$yM5 + 13.8}] {w 28 l 28}

    flatten fvf_mirror
    load fvf_mirror
    cellname delete mirror_work

    # wells and taps
    rect nwell -17.3 [expr {$yB - 5.4}] 18.8 [expr {$yTop + 0.6}]
    foreach y [list $yTop $yMid] {
        tap ntap -16.8 [expr {$y - 0.08}] 18.3 [expr {$y + 0.08}]
    }
    tap ptap -24.28 [expr {$yD - 4.58}] 11.3 [expr {$yD - 4.42}]
    tap ptap -24.28 [expr {$yD - 4.58}] -24.12 [expr {$yM6 + 0.8}]

    # row A gates: n5 strap, dummies tied to vdd
    set padA [expr {$yA - 5.22}]
    rect m1 [expr {-5.5 * $p2 - 0.98}] [expr {$padA - 0.22}] [expr {5.5 * $p2 + 0.98}] [expr {$padA + 0.08}]
    foreach side {-1 1} {
        gate_tie [expr {$side * 7 * $p2}] [expr {$side * 6.5 * $p2}] [expr {$padA - 0.08}] [expr {$yA - 4.8}]
    }

    # row A drains in the order B A B B A B, sources on vdd
    set rowA {vdd vdd n3 vdd n2 vdd n3 vdd n3 vdd n2 vdd n3 vdd vdd}
    foreach {net dy} {n2 1.5 n3 2.5 vdd 3.5} {
        set xs {}
        for {set k 0} {$k <= 14} {incr k} {
            if {[lindex $rowA $k] eq $net} {lappend xs [expr {($k - 7) * $p2}]}
        }
        strap [expr {$yA + $dy}] $xs
    }

    # row B gates: in strap, dummies tied to vdd
    set padB [expr {$yB - 5.22}]
    rect m1 -12.87 [expr {$padB - 0.22}] 3.39 [expr {$padB + 0.08}]
    gate_tie -16.66 -15.47 [expr {$padB - 0.08}] [expr {$yB - 4.8}]
    gate_tie 7.18 5.99 [expr {$padB - 0.08}] [expr {$yB - 4.8}]

    # row B: n2, n3, out, dummies
    strap [expr {$yB + 1.5}] {-7.12 -2.36}
    strap [expr {$yB + 2.5}] {-13.08 -8.32 -1.16 3.60}
    strap [expr {$yB + 3.5}] {-10.70 1.22}
    strap [expr {$yB + 4.3}] {-16.66 -14.28}
    strap [expr {$yB + 4.3}] {4.80 7.18}

    # M3 drain down to the in strap
    cut 1 -4.74 [expr {$yB - 4.6}]
    wire m2 -4.74 [expr {$yB - 4.6}] -4.74 [expr {$padB - 0.07}]
    cut 1 -4.74 [expr {$padB - 0.07}]

    # rows A and B joined: n2, n3, and vdd of the dummies and the middle tap
    foreach {x y1 y2} [list -6.0 [expr {$yB + 1.5}] [expr {$yA + 1.5}] \
                           -9.0 [expr {$yB + 2.5}] [expr {$yA + 2.5}] \
                           -15.5 [expr {$yB + 4.3}] [expr {$yA + 3.5}] \
                           6.0 [expr {$yB + 4.3}] [expr {$yA + 3.5}]] {
        cut 2 $x $y1
        wire m3 $x $y1 $x $y2
        cut 2 $x $y2
    }
    cut_stack -15.5 $yMid 1 3
    cut_stack 6.0 $yMid 1 3

    # row A vdd up to the top tap
    foreach x {-10.0 12.0} {
        cut 2 $x [expr {$yA + 3.5}]
        wire m3 $x [expr {$yA + 3.5}] $x $yTop
        cut_stack $x $yTop 1 3
    }

    # row C gates: vg on MB5p and MPn, p1 on MPd and MI2, MPd and MPy1 diodes
    set padC [expr {$yC - 2.72}]
    rect m1 -16.17 [expr {$padC - 0.22}] -11.83 [expr {$padC + 0.08}]
    rect m1 -4.36 [expr {$padC - 0.22}] -0.02 [expr {$padC + 0.08}]
    gate_tie -4.57 -3.38 [expr {$padC - 0.08}] [expr {$yC - 2.3}]
    gate_tie 7.69 6.5 [expr {$padC - 0.08}] [expr {$yC - 2.3}]

    # row C sources up to the top tap
    foreach x {-14.0 -2.19 5.31} {
        rect m1 [expr {$x - 0.13}] [expr {$yC + 2.0}] [expr {$x + 0.13}] $yTop
    }

    # MI2c drain and the row A gates up to the bottom plate
    cut_stack 2.57 [expr {$yC - 1.0}] 1 5
    cut_stack 0.5 [expr {$padA - 0.07}] 1 5

    # vb5 from MB5p down to MB5r and M5
    cut 1 -16.38 [expr {$yC - 1.0}]
    wire m2 -22.69 [expr {$yC - 1.0}] -16.38 [expr {$yC - 1.0}]
    cut 2 -22.69 [expr {$yC - 1.0}]
    wire m3 -22.69 [expr {$yC - 1.0}] -22.69 $yMB
    cut_stack -22.69 $yMB 1 3

    # cn from MPn down to the cn bus under row D
    set padD [expr {$yD - 2.22}]
    cut_stack -11.62 [expr {$yC - 1.0}] 1 3
    wire m3 -11.62 [expr {$yC - 1.0}] -11.62 [expr {$padD - 0.07}]
    cut 2 -11.62 [expr {$padD - 0.07}]

    # p1 from MPd and MI2 down to MR2c
    rect m1 -1.15 [expr {$yA + 4.65}] -0.85 $padC
    cut 1 -1.0 [expr {$yA + 4.8}]
    wire m2 -1.0 [expr {$yA + 4.8}] 1.86 [expr {$yA + 4.8}]
    cut 2 1.86 [expr {$yA + 4.8}]
    wire m3 1.86 [expr {$yA + 4.8}] 1.86 [expr {$yD + 1.6}]
    cut_stack 1.86 [expr {$yD + 1.6}] 1 3

    # y2 from MI2c to MPy2 and MY
    rect m1 1.23 [expr {$yA + 5.25}] 1.53 $padC
    cut 1 1.38 [expr {$yA + 5.4}]
    wire m2 1.38 [expr {$yA + 5.4}] 11.0 [expr {$yA + 5.4}]
    cut 2 11.0 [expr {$yA + 5.4}]
    wire m3 11.0 [expr {$yA + 5.4}] 11.0 [expr {$yD + 1.6}]
    cut 2 11.0 [expr {$yB + 1.5}]
    cut_stack 11.0 [expr {$yD + 1.6}] 1 3

    # MPy2: gates on y2 with both drains, sources y1 up to MPy1
    rect m1 8.65 [expr {$padB - 0.22}] 17.75 [expr {$padB + 0.08}]
    foreach x {10.82 15.58} {
        cut 1 $x [expr {$yB - 4.6}]
        wire m2 $x [expr {$yB - 4.6}] $x [expr {$padB - 0.07}]
        cut 1 $x [expr {$padB - 0.07}]
    }
    strap [expr {$yB + 1.5}] {10.82 15.58}
    strap [expr {$yB + 2.5}] {8.44 13.2 17.96}
    cut 2 9.0 [expr {$yB + 2.5}]
    wire m3 9.0 [expr {$yB + 2.5}] 9.0 [expr {$yC + 0.5}]
    cut 2 9.0 [expr {$yC + 0.5}]
    wire m2 7.69 [expr {$yC + 0.5}] 9.0 [expr {$yC + 0.5}]
    cut 1 7.69 [expr {$yC + 0.5}]

    # M5 and MB5r share a gate strap; MB5r and MB6 are diodes, MB6 on vss
    rect m1 [expr {$xL - 1.0}] [expr {$yM5 + 1.14}] [expr {$xL + 1.0}] [expr {$yMB - 1.14}]
    gate_tie -22.69 $xL [expr {$yMB - 1.30}] [expr {$yMB - 0.8}]
    rect m1 -18.44 [expr {$yMB + 0.76}] -18.18 [expr {$yM6 - 0.24}]
    rect m1 -18.70 [expr {$yM6 - 0.80}] -18.18 [expr {$yM6 - 0.34}]
    rect m1 -24.33 [expr {$yM6 - 0.15}] -22.56 [expr {$yM6 + 0.15}]

    # M5 source along under row B to the in strap, drain up to the bottom plate
    rect m1 -18.44 [expr {$padB - 0.68}] -18.18 [expr {$padB + 0.42}]
    rect m1 -18.44 [expr {$padB - 0.68}] -12.57 [expr {$padB - 0.38}]
    rect m1 -12.87 [expr {$padB - 0.68}] -12.57 [expr {$padB + 0.08}]
    cut_stack -22.69 $yM5 1 5

    # row D gates: cn bus below, vbn bus above, MNnc and MNn diodes
    rect m1 -12.55 [expr {$padD - 0.22}] -4.21 [expr {$padD + 0.08}]
    rect m1 -2.31 [expr {$padD - 0.22}] 6.03 [expr {$padD + 0.08}]
    gate_tie -19.9 -18.71 [expr {$padD - 0.08}] [expr {$yD - 1.8}]
    strap [expr {$padD - 0.07}] {-19.2 -8.38 1.86}
    rect m1 6.45 [expr {$yD + 2.14}] 10.79 [expr {$yD + 2.44}]
    strap [expr {$yD + 2.29}] {-13.95 8.0}
    cut 1 -17.52 [expr {$yD + 1.6}]
    wire m2 -17.52 [expr {$yD + 1.6}] -17.52 [expr {$yD + 2.22}]
    wire m2 -17.52 [expr {$yD + 2.22}] -16.33 [expr {$yD + 2.22}]
    cut 1 -16.33 [expr {$yD + 2.22}]

    # row D: i1, r2, and vss down to the p-tap
    strap $yD {-12.76 -4.0}
    strap $yD {-2.52 6.24}
    strap [expr {$yD - 1.0}] {-15.14 8.62}
    cut 2 -15.14 [expr {$yD - 1.0}]
    wire m3 -15.14 [expr {$yD - 1.0}] -15.14 [expr {$yD - 4.5}]
    cut_stack -15.14 [expr {$yD - 4.5}] 1 3

    # MI1c drain up to the in strap
    cut_stack -8.38 [expr {$yD + 1.6}] 1 3
    wire m3 -8.38 [expr {$yD + 1.6}] -8.38 [expr {$padB - 0.07}]
    cut_stack -8.38 [expr {$padB - 0.07}] 1 3

    # top plate to vdd through a Metal5 island beside the bottom plate
    rect m6 3.0 [expr {$yTop - 2.2}] 9.5 [expr {$yTop + 0.75}]
    rect m5 8.1 [expr {$yTop - 0.5}] 9.1 [expr {$yTop + 0.5}]
    rect via5 8.29 [expr {$yTop - 0.31}] 8.91 [expr {$yTop + 0.31}]
    cut_stack 8.6 $yTop 1 5

    # ports and the loop-break net
    pin_label vdd m1 -14.0 [expr {$yC + 3.0}] 1
    pin_label vss m1 -23.5 $yM6 1
    pin_label in m1 -2.0 [expr {$padB - 0.07}] 1
    pin_label out m2 -5.0 [expr {$yB + 3.5}] 1
    pin_label vg m1 -14.0 [expr {$padC - 0.07}] 1
    pin_label vbn m2 -3.0 [expr {$yD + 2.29}] 1
    pin_label n5 m1 -5.0 [expr {$padA - 0.07}]
}

file mkdir build/layout
draw_fvf_mirror
gds write build/layout/fvf_mirror.gds
quit -noprompt
