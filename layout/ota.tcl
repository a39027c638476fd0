# Draws the core's error amplifier, ota, from the kit's generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl < /dev/null

source layout/common.tcl

set ::prefix ota

# Horizontal Metal2 strap over a row with a via1 on each listed contact, long enough
# to reach the Metal3 riser at x
proc ota_strap {y xs x} {
    set ends [concat $xs $x]
    wire m2 [tcl::mathfunc::min {*}$ends] $y [tcl::mathfunc::max {*}$ends] $y
    foreach column $xs {cut 1 $column $y}
}

# Drain columns of a row of fourteen fingers with a dummy at each end. Each of the six
# drains is shared by two fingers, and order names its device from left to right (a or b).
# Returns the columns of a and of b.
proc ota_columns {pitch order} {
    set a {}
    set b {}
    foreach device $order k {2 4 6 8 10 12} {
        lappend $device [expr {($k - 7) * $pitch}]
    }
    return [list $a $b]
}

proc draw_ota {} {
    # Contact pitch is l + 0.38 um. Rows from the bottom: tail, two rows of the input
    # pair, the load in its well. The capacitor covers them all.
    set pN 2.88
    set pP 3.38
    set pT 2.38
    set yTie -25.0
    set yT -20.0
    set yP1 -11.3
    set yP2 -0.5
    set yMid 6.6
    set yL 10.6
    set yTap 13.6
    set yIsland 27.3

    load ota_work

    # tail: XM5a to XM5c as one three-finger device, sources on the first and third contacts
    device tail nmos 0 $yT {w 6.75 l 2 nf 3 topc 1 botc 0}

    # input pair, interdigitated in two rows, each pair of fingers sharing a drain
    device pair1 nmos 0 $yP1 {w 8 l 2.5 nf 14 topc 1 botc 0}
    device pair2 nmos 0 $yP2 {w 8 l 2.5 nf 14 topc 1 botc 0}

    # load, XM3 and XM4 interdigitated, gate contacts below so the sources reach the well tap
    device load pmos 0 $yL {w 3.75 l 3 nf 14 topc 0 botc 1}

    # XCc over everything
    device cc cap_cmim 0 0 {w 51 l 51}

    flatten ota
    load ota
    cellname delete ota_work

    # wells and taps
    rect nwell -24.6 [expr {$yL - 2.6}] 24.6 [expr {$yTap + 0.7}]
    tap ntap -24.0 [expr {$yTap - 0.08}] 24.0 [expr {$yTap + 0.08}]
    tap ptap -24.0 [expr {$yTie - 0.08}] 24.0 [expr {$yTie + 0.08}]
    tap ptap -24.0 [expr {$yMid - 0.08}] 24.0 [expr {$yMid + 0.08}]

    # vss: both substrate ties joined on Metal3, tail sources down to the lower tie
    set xVss -23.0
    cut_stack $xVss $yTie 1 3
    wire m3 $xVss $yTie $xVss $yMid
    cut_stack $xVss $yMid 1 3
    foreach x [list [expr {-1.5 * $pT}] [expr {0.5 * $pT}]] {
        rect m1 [expr {$x - 0.13}] $yTie [expr {$x + 0.13}] [expr {$yT - 3.0}]
    }

    # tail gates on one vbn strap, drains out to the tail net
    set padT [expr {$yT + 3.375 + 0.22}]
    rect m1 [expr {-1.5 * $pT}] [expr {$padT - 0.08}] [expr {1.5 * $pT}] [expr {$padT + 0.08}]
    set xTail -18.0
    ota_strap [expr {$yT + 1.0}] [list [expr {-0.5 * $pT}] [expr {1.5 * $pT}]] $xTail

    # Pair rows. Row 1 has XM1 (a) and XM2 (b) drains in the order a b b a a b and row 2
    # in the reverse order, so both devices have their centroid in the middle.
    set xInp -15.0
    set xInn 15.0
    set xN1 -11.83
    set xOut 11.83
    set sources {}
    for {set k 0} {$k <= 14} {incr k} {
        if {$k % 2 || $k == 0 || $k == 14} {lappend sources [expr {($k - 7) * $pN}]}
    }
    foreach y [list $yP1 $yP2] order {{a b b a a b} {b a a b b a}} {
        lassign [ota_columns $pN $order] drainA drainB

        # sources on tail, drains on n1 and out
        ota_strap [expr {$y - 2.0}] $sources $xTail
        ota_strap $y $drainA $xN1
        ota_strap [expr {$y + 2.0}] $drainB $xOut

        # each finger's gate up to the inp or inn strap above the row; dummies to their source
        set pad [expr {$y + 4.22}]
        set yA [expr {$y + 5.0}]
        set yB [expr {$y + 5.8}]
        foreach column [concat $drainA $drainB] {
            set strap [expr {$column in $drainA ? $yA : $yB}]
            foreach x [list [expr {$column - 0.5 * $pN}] [expr {$column + 0.5 * $pN}]] {
                rect m1 [expr {$x - 0.15}] [expr {$pad - 0.08}] [expr {$x + 0.15}] [expr {$strap + 0.15}]
                cut 1 $x $strap
            }
        }
        wire m2 [expr {-5.5 * $pN}] $yA [expr {5.5 * $pN}] $yA
        wire m2 [expr {-5.5 * $pN}] $yB [expr {5.5 * $pN}] $yB
        foreach side {-1 1} {
            gate_tie [expr {$side * 7 * $pN}] [expr {$side * 6.5 * $pN}] [expr {$y + 3.8}] [expr {$pad + 0.08}]
        }
        foreach {x strap} [list $xTail [expr {$y - 2.0}] $xN1 $y $xOut [expr {$y + 2.0}] $xInp $yA $xInn $yB] {
            cut 2 $x $strap
        }
    }
    wire m3 $xTail [expr {$yT + 1.0}] $xTail [expr {$yP2 - 2.0}]
    wire m3 $xInp [expr {$yP1 + 5.0}] $xInp [expr {$yP2 + 5.0}]
    wire m3 $xInn [expr {$yP1 + 5.8}] $xInn [expr {$yP2 + 5.8}]
    cut 2 $xTail [expr {$yT + 1.0}]

    # Load row: XM3 (a) on n1 and XM4 (b) on out, in the order a b b a a b. Sources and
    # dummies go straight up to the well tap; every active gate is on n1.
    for {set k 0} {$k <= 14} {incr k} {
        if {$k % 2 || $k == 0 || $k == 14} {
            set x [expr {($k - 7) * $pP}]
            rect m1 [expr {$x - 0.13}] [expr {$yL + 1.7}] [expr {$x + 0.13}] $yTap
        }
    }
    lassign [ota_columns $pP {a b b a a b}] loadA loadB
    ota_strap [expr {$yL - 0.8}] $loadA $xN1
    ota_strap [expr {$yL + 0.8}] $loadB $xOut
    set padL [expr {$yL - 1.875 - 0.22}]
    rect m1 [expr {-5.5 * $pP - 1.3}] [expr {$padL - 0.08}] [expr {5.5 * $pP + 1.3}] [expr {$padL + 0.08}]
    foreach side {-1 1} {
        gate_tie [expr {$side * 7 * $pP}] [expr {$side * 6.5 * $pP}] [expr {$padL - 0.08}] [expr {$yL - 1.7}]
    }

    # n1 and out up from the pair rows to the load; out on to the capacitor's bottom plate
    wire m3 $xN1 $yP1 $xN1 [expr {$yL - 0.8}]
    cut 2 $xN1 [expr {$yL - 0.8}]
    cut_stack $xN1 $padL 1 3
    wire m3 $xOut [expr {$yP1 + 2.0}] $xOut [expr {$yL + 0.8}]
    cut 2 $xOut [expr {$yL + 0.8}]
    cut_stack $xOut [expr {$yL + 0.8}] 3 5

    # top plate to vdd through a Metal5 island above the bottom plate
    cut_stack 0 $yTap 1 3
    wire m3 0 $yTap 0 $yIsland
    cut_stack 0 $yIsland 3 5
    rect m5 -0.5 [expr {$yIsland - 0.5}] 0.5 [expr {$yIsland + 0.5}]
    rect via5 -0.31 [expr {$yIsland - 0.31}] 0.31 [expr {$yIsland + 0.31}]
    rect m6 -3.0 24.0 3.0 [expr {$yIsland + 0.75}]

    # Ports, on plain metal clear of the contacts, because a label over a contact
    # attaches to no net
    rect m1 -0.15 $padT 0.15 [expr {$padT + 0.7}]
    pin_label vdd m1 [expr {-6 * $pP}] [expr {$yTap - 0.4}] 1
    pin_label vss m1 [expr {-1.5 * $pT}] [expr {$yTie + 0.7}] 1
    pin_label inp m2 -14.0 [expr {$yP1 + 5.0}] 1
    pin_label inn m2 14.0 [expr {$yP1 + 5.8}] 1
    pin_label out m2 [expr {$xOut - 1.0}] [expr {$yP1 + 2.0}] 1
    pin_label vbn m1 0.0 [expr {$padT + 0.45}] 1
}

file mkdir build/layout
draw_ota
gds write build/layout/ota.gds
quit -noprompt
