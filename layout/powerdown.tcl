# Draws the power-down cell, powerdown, from the kit's generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/powerdown.tcl < /dev/null

source layout/common.tcl

set ::prefix powerdown

proc draw_powerdown {} {
    # The NMOS row at yN has its gates up and every PMOS its gates down, so en
    # (Metal2 at yEn) and enb (the header's gate strip) run between them.
    set yN 0.9
    set yP 2.1
    set yEn 1.53
    set yVdds 2.7
    set yTap 7.5
    set xInv 1.2
    set xHeader 5.4
    set yHeader 4.45
    set xCb 3.5
    set xCo 6.0
    set xCg 12.0
    set xCi 15.0
    set yClamp 1.83

    set short {w 0.15 l 0.13 topc 1 botc 0}

    load powerdown_work

    # inverter
    device mip pmos $xInv $yP {w 0.3 l 0.13 nf 1 topc 0 botc 1}
    device min nmos $xInv $yN [dict merge $short {nf 1}]

    # header, eight 5 um fingers with their gates joined in one strip
    device mh pmos $xHeader $yHeader {w 5 l 0.3 nf 8 topc 0 botc 1 conn_gates 1}

    # clamps to vss: vbn cb vss, then vout vss
    device mcb nmos $xCb $yN [dict merge $short {nf 2 conn_gates 1}]
    device mco nmos $xCo $yN [dict merge $short {nf 1}]

    # clamps to vdds, each with its drain outward
    device mcg pmos $xCg $yClamp {w 0.15 l 1 nf 1 topc 0 botc 1}
    device mci pmos $xCi $yClamp {w 0.15 l 2 nf 1 topc 0 botc 1}

    flatten powerdown
    load powerdown
    cellname delete powerdown_work

    # The header's well is on vdd and the clamps' on vdds, 1.9 um apart,
    # because wells on different nets need 1.8 um (NW.b1).
    rect nwell 0.2 1.6 8.7 7.9
    rect nwell 10.6 1.0 16.75 3.1
    tap ntap 0.55 [expr {$yTap - 0.08}] 8.35 [expr {$yTap + 0.08}]
    tap ntap 11.0 [expr {$yVdds - 0.08}] 16.3 [expr {$yVdds + 0.08}]
    tap ptap 0.3 0.0 16.6 0.16

    # inverter: en on the joined gates, enb round the east side
    rect m1 [expr {$xInv - 0.13}] [expr {$yN + 0.25}] [expr {$xInv + 0.13}] [expr {$yP - 0.29}]
    rect m1 [expr {$xInv + 0.155}] [expr {$yN - 0.12}] 2.2 [expr {$yN + 0.04}]
    rect m1 [expr {$xInv + 0.125}] [expr {$yP - 0.08}] 2.2 [expr {$yP + 0.08}]
    rect m1 1.9 [expr {$yN - 0.12}] 2.2 [expr {$yP + 0.08}]

    # enb: the header's gate strip carries it west to the inverter and down to the NMOS clamps
    set yGate [expr {$yHeader - 2.8}]
    rect m1 1.9 $yGate [expr {$xHeader - 2.72}] [expr {$yGate + 0.16}]
    rect m1 [expr {$xCb - 0.1}] [expr {$yN + 0.41}] [expr {$xCb + 0.1}] $yGate
    rect m1 [expr {$xCo - 0.1}] [expr {$yN + 0.41}] [expr {$xCo + 0.1}] $yGate

    # en from the inverter's gates east to the clamps to vdds
    cut 1 $xInv $yEn
    wire m2 $xInv $yEn $xCi $yEn
    cut 1 $xCg $yEn
    cut 1 $xCi $yEn

    # vdd: the PMOS of the inverter, and the header's even columns, to the well tie
    rect m1 0.5 [expr {$yP - 0.08}] [expr {$xInv - 0.255}] [expr {$yP + 0.08}]
    rect m1 0.5 [expr {$yP - 0.08}] 0.8 [expr {$yTap + 0.08}]
    set top [expr {$yHeader + 2.43}]
    for {set k 0} {$k <= 8} {incr k 2} {
        set x [expr {$xHeader - 2.72 + 0.68 * $k}]
        rect m1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] $yTap
    }

    # Metal2 over the well tie, so the header's sources reach the vdd pin without the
    # tie's narrow Metal1
    wire m2 0.5 $yTap [expr {$xHeader - 2.72 + 0.68 * 8}] $yTap
    for {set k 0} {$k <= 8} {incr k 2} {
        cut 1 [expr {$xHeader - 2.72 + 0.68 * $k}] $yTap
    }

    # vdds: the header's odd columns over to the clamps' well tie and sources
    set xs {}
    for {set k 1} {$k <= 7} {incr k 2} {
        set x [expr {$xHeader - 2.72 + 0.68 * $k}]
        lappend xs $x
        cut 1 $x $yVdds
    }
    lappend xs 12.0
    cut 1 12.0 $yVdds
    wire m2 [lindex $xs 0] $yVdds [lindex $xs end] $yVdds
    foreach x [list [expr {$xCg + 0.72}] [expr {$xCi - 1.22}]] {
        rect m1 [expr {$x - 0.13}] [expr {$yClamp - 0.075}] [expr {$x + 0.13}] $yVdds
    }

    # vss: sources of the inverter and the clamps down to the tie
    foreach x [list [expr {$xInv - 0.285}] [expr {$xCb + 0.57}] [expr {$xCo + 0.285}]] {
        rect m1 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] [expr {$yN + 0.04}]
    }

    # the node between the vbn clamps gets the minimum Metal1 area
    rect m1 [expr {$xCb - 0.13}] [expr {$yN - 0.32}] [expr {$xCb + 0.13}] [expr {$yN + 0.04}]

    # clamp drains out to their pins
    foreach x [list [expr {$xCb - 0.57}] [expr {$xCo - 0.285}]] {
        rect m1 [expr {$x - 0.13}] 0.45 [expr {$x + 0.13}] [expr {$yN + 0.04}]
    }
    rect m1 10.7 [expr {$yClamp - 0.075}] [expr {$xCg - 0.59}] [expr {$yClamp + 0.085}]
    rect m1 10.7 1.6 11.0 2.1
    rect m1 [expr {$xCi + 1.09}] [expr {$yClamp - 0.075}] 16.9 [expr {$yClamp + 0.085}]
    rect m1 16.6 1.6 16.9 2.1

    # ports
    pin_label vdd m1 0.65 5.0 1
    pin_label vss m1 [expr {$xCo + 0.285}] 0.5 1
    pin_label en m2 9.6 $yEn 1
    pin_label enb m1 2.05 1.3 1
    pin_label vdds m2 9.6 $yVdds 1
    pin_label vg m1 10.85 1.85 1
    pin_label vbn m1 [expr {$xCb - 0.57}] 0.6 1
    pin_label iptat m1 16.75 1.85 1
    pin_label vout m1 [expr {$xCo - 0.285}] 0.6 1
}

file mkdir build/layout
draw_powerdown
gds write build/layout/powerdown.gds
quit -noprompt
