# Draws the output stage, out_stage, from the kit's generators.
# Run from the project root (make layout, which then adds EXTBlock over the rppd units):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/out_stage.tcl < /dev/null

source layout/common.tcl

set ::prefix stage

# Horizontal Metal2 strap with a via1 on each listed column
proc stage_strap {y xs} {
    wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    foreach x $xs {cut 1 $x $y}
}

# Metal1 column of a source or drain carried on from y1 to y2
proc stage_column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc draw_out_stage {} {
    # The four filter capacitors tile the cell. Their bottom plates are 0.7 um apart
    # in y and 1.8 um apart in x, where the top plate comes down through a Metal5
    # island at xIn. Every device sits under the filter, wired on Metal1 to Metal4.
    set plate 58.9
    set xIn [expr {$plate + 0.9}]
    set xCap [list 29.45 [expr {$plate + 1.8 + 29.45}]]
    set yCap [list 29.45 [expr {$plate + 0.7 + 29.45}]]

    # rows: sinks, replica and followers, MNfc, the PMOS feeds
    set yS 10.0
    set yM 24.0
    set yF 37.0
    set yP 52.0
    set yTap 4.5
    set yTapM [expr {$yM - 4.4}]
    set yTapF 29.0

    # Rout in four rows of 20 units with a dummy at each end. The kit's pitch of
    # 0.98 um leaves 0.08 um between the EXTBlock margins against 0.31 um, so the
    # units are drawn 1.3 um apart.
    set xR 3.0
    set pitchR 1.3
    set yR {14.0 18.0 22.0 26.0}

    load stage_work

    # Replica (R) and followers (F) as two-finger units of one size between dummies
    # (D), so the replica's four units and the followers' eight share one centroid
    set order {D F R F F R F F R F F R F D}
    for {set k 0} {$k < 14} {incr k} {
        device unit$k nmos [expr {$xIn + ($k - 6.5) * 4.0}] $yM {w 5 l 1 nf 2 topc 0 botc 1}
    }

    # MNfc, MNa and the nk clamp XMKc
    device mnfc nmos $xIn $yF {w 10 l 1 nf 8 topc 1 botc 0}
    set xA [expr {$xIn + 9.95}]
    set yA [expr {$yF - 1.78}]
    device mna nmos $xA [expr {$yA + 2.22}] {w 4 l 2 nf 1 topc 0 botc 1}
    set xK [expr {$xIn + 14.45}]
    set yK [expr {$yF + 5.3}]
    device xmkc nmos $xK $yK {w 0.15 l 0.13 nf 1 topc 1 botc 0}

    # XMKq and XMSq on one vdd source
    set xP [expr {$xIn + 4.05}]
    device feeds pmos $xP $yP {w 5 l 4 nf 2 topc 0 botc 1}

    # sink units, the sink cascode XMSc and its bias diode XMSb
    set xS [expr {$xIn - 11.55}]
    set xC [expr {$xIn + 6.45}]
    set xB [expr {$xIn + 18.45}]
    device sinks nmos $xS $yS {w 8 l 2 nf 8 topc 1 botc 0}
    device xmsc nmos $xC $yS {w 8 l 1 nf 4 topc 1 botc 0}
    device xmsb nmos $xB [expr {$yS + 4.0}] {w 0.3 l 8 nf 1 topc 1 botc 0}

    for {set row 0} {$row < 4} {incr row} {
        device rout$row rppd [expr {$xR + 10.5 * $pitchR}] [lindex $yR $row] \
            {w 0.5 l 1.95 nx 22 vias 0 res_spacing 0.8}
    }

    set index 0
    foreach y $yCap {
        foreach x $xCap {
            device cap$index cap_cmim $x $y {w 57.7 l 57.7}
            incr index
        }
    }

    flatten out_stage
    load out_stage
    cellname delete stage_work

    # substrate ties
    tap ptap [expr {$xR - 1.0}] [expr {$yTap - 0.08}] [expr {$xB + 5.0}] [expr {$yTap + 0.08}]
    tap ptap [expr {$xIn - 28.3}] [expr {$yTapM - 0.08}] [expr {$xIn + 28.1}] [expr {$yTapM + 0.08}]
    tap ptap [expr {$xIn - 28.3}] [expr {$yTapF - 0.08}] [expr {$xK + 1.81}] [expr {$yTapF + 0.08}]
    tap ptap [expr {$xK + 1.65}] $yTapF [expr {$xK + 1.81}] [expr {$yK + 2.0}]
    stage_column [expr {$xIn - 28.2}] $yTap $yTapF

    # n-well of the feeds and its tie
    set yNtap [expr {$yP + 4.2}]
    rect nwell [expr {$xP - 5.4}] [expr {$yP - 3.6}] [expr {$xP + 5.4}] [expr {$yNtap + 1.2}]
    tap ntap [expr {$xP - 4.6}] [expr {$yNtap - 0.08}] [expr {$xP + 4.6}] [expr {$yNtap + 0.08}]

    # replica and follower columns; dummies shorted down to the tie
    set pad [expr {$yM - 2.72}]
    set nets(R) {nr in nr}
    set nets(F) {out nd out}
    foreach net {nr nd out} {set columns($net) {}}
    for {set k 0} {$k < 14} {incr k} {
        set x [expr {$xIn + ($k - 6.5) * 4.0}]
        set kind [lindex $order $k]
        if {$kind eq "D"} {
            rect m1 [expr {$x - 1.51}] [expr {$pad - 0.08}] [expr {$x + 1.51}] [expr {$yM - 2.3}]
            stage_column $x $yTapM $pad
            continue
        }
        foreach dx {-1.38 0 1.38} net $nets($kind) {
            if {$net eq "in"} {
                stage_column $x [expr {$yM - 2.43}] $pad
            } else {
                lappend columns($net) [expr {$x + $dx}]
            }
        }
    }

    # in on the gate bar, nr, nd and out on straps
    set xFirst [expr {$xIn - 5.5 * 4.0}]
    set xLast [expr {$xIn + 5.5 * 4.0}]
    rect m1 [expr {$xFirst - 1.17}] [expr {$pad - 0.3}] [expr {$xLast + 1.17}] [expr {$pad + 0.08}]
    stage_strap [expr {$yM - 0.5}] $columns(nr)
    stage_strap [expr {$yM + 0.5}] $columns(nd)
    stage_strap [expr {$yM + 1.5}] $columns(out)

    # gate bar up to the top plate
    set yIn [expr {$pad - 0.13}]
    cut_stack $xIn $yIn 1 5
    rect m5 [expr {$xIn - 0.4}] [expr {$yIn - 0.4}] [expr {$xIn + 0.4}] [expr {$yIn + 0.4}]
    rect via5 [expr {$xIn - 0.31}] [expr {$yIn - 0.31}] [expr {$xIn + 0.31}] [expr {$yIn + 0.31}]
    rect m6 [expr {$plate - 1.3}] [expr {$yIn - 1.0}] [expr {$plate + 3.1}] [expr {$yIn + 1.0}]

    # upper plates joined to the lower ones
    foreach x $xCap {
        rect m6 [expr {$x - 1.0}] [expr {$plate - 1.3}] [expr {$x + 1.0}] [expr {$plate + 2.0}]
        rect m5 [expr {$x - 1.0}] [expr {$plate - 0.1}] [expr {$x + 1.0}] [expr {$plate + 0.8}]
    }

    # bottom plates down to the tie
    foreach x {20.0 45.0 72.0 80.0} {
        cut_stack $x $yTap 1 5
    }

    # MNfc: nd and vdd columns, nk on the gate bar
    set nd {}
    set vdd {}
    for {set j 0} {$j < 9} {incr j} {
        set x [expr {$xIn + ($j - 4) * 1.38}]
        if {$j % 2} {lappend vdd $x} else {lappend nd $x}
    }
    set padF [expr {$yF + 5.22}]
    rect m1 [expr {$xIn - 5.31}] [expr {$padF - 0.08}] [expr {$xA - 1.06}] [expr {$padF + 0.3}]
    stage_strap [expr {$yF - 2.0}] $nd
    stage_strap [expr {$yF + 2.0}] $vdd

    # nd up to MNfc and on to MNa's gate
    set xNd [expr {$xIn - 3.55}]
    cut 2 $xNd [expr {$yM + 0.5}]
    wire m3 $xNd [expr {$yM + 0.5}] $xNd [expr {$yF - 2.0}]
    cut 2 $xNd [expr {$yF - 2.0}]
    wire m2 [lindex $nd end] [expr {$yF - 2.0}] $xA [expr {$yF - 2.0}]
    cut 1 $xA $yA

    # nk: MNa's and XMKc's drains
    stage_column [expr {$xA - 1.19}] [expr {$yA + 4.0}] [expr {$padF + 0.3}]
    rect m1 [expr {$xA - 1.32}] [expr {$yK - 0.12}] [expr {$xK - 0.155}] [expr {$yK + 0.04}]

    # out: MNa's source
    set xOut [expr {$xA + 1.19}]
    cut_stack $xOut [expr {$yA + 2.5}] 1 3
    wire m3 $xOut [expr {$yA + 2.5}] $xOut [expr {$yM + 1.5}]
    cut 2 $xOut [expr {$yM + 1.5}]

    # out: XMKc's source
    set xKs [expr {$xK + 0.8}]
    rect m1 [expr {$xK + 0.155}] [expr {$yK - 0.12}] [expr {$xKs + 0.15}] [expr {$yK + 0.04}]
    cut_stack $xKs [expr {$yK - 0.04}] 1 3
    wire m3 $xKs [expr {$yK - 0.04}] $xKs [expr {$yM + 1.5}]
    cut 2 $xKs [expr {$yM + 1.5}]

    # feeds: nk, vdd and ncs columns, vg on the gate bar
    set padP [expr {$yP - 2.72}]
    rect m1 [expr {$xP - 4.17}] [expr {$padP - 0.3}] [expr {$xP + 4.17}] [expr {$padP + 0.08}]
    stage_column $xP [expr {$yP + 2.43}] $yNtap
    set xNk [expr {$xP - 4.38}]
    cut 1 $xNk [expr {$yP - 1.5}]
    wire m2 $xNk [expr {$yP - 1.5}] $xNk [expr {$padF + 0.11}]
    cut 1 $xNk [expr {$padF + 0.11}]

    # sinks: vss columns down to the tie, ns on the others
    set ns {}
    for {set j 0} {$j < 9} {incr j} {
        set x [expr {$xS + ($j - 4) * 2.38}]
        if {$j % 2} {
            lappend ns $x
        } else {
            stage_column $x $yTap [expr {$yS - 3.93}]
        }
    }

    # XMSc: ns, out, ns, out, ns
    set out {}
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$xC + ($j - 2) * 1.38}]
        if {$j % 2} {lappend out $x} else {lappend ns $x}
    }
    stage_strap [expr {$yS + 1.0}] $ns
    stage_strap [expr {$yS - 1.0}] $out

    # gate bars: vbn on the sinks, ncs on XMSc and over to the XMSb diode
    set padS [expr {$yS + 4.22}]
    rect m1 [expr {$xS - 9.31}] [expr {$padS - 0.08}] [expr {$xS + 9.31}] [expr {$padS + 0.3}]
    rect m1 [expr {$xC - 2.55}] [expr {$padS - 0.08}] [expr {$xB - 4.19}] [expr {$padS + 0.3}]
    rect m1 [expr {$xB - 4.32}] [expr {$yS + 3.92}] [expr {$xB - 3.7}] [expr {$padS + 0.3}]
    stage_column [expr {$xB + 4.19}] $yTap [expr {$yS + 4.0}]

    # ncs up to XMSq's drain
    set xNcs [expr {$xP + 4.38}]
    cut_stack $xNcs [expr {$yP - 1.5}] 1 3
    wire m3 $xNcs [expr {$yP - 1.5}] $xNcs [expr {$padS + 0.11}]
    cut_stack $xNcs [expr {$padS + 0.11}] 1 3

    # Rout. Units j and j + 1 are joined at the top for odd j and at the bottom for
    # even j, and each row hands on to the next on Metal3 from the same end.
    set head 1.255
    foreach y $yR {
        for {set j 1} {$j < 20} {incr j} {
            set x [expr {$xR + $j * $pitchR}]
            set yHead [expr {$j % 2 ? $y + $head : $y - $head}]
            rect m1 [expr {$x - 0.23}] [expr {$yHead - 0.145}] [expr {$x + $pitchR + 0.23}] [expr {$yHead + 0.145}]
        }
    }
    foreach row {0 1 2} column {20 1 20} {
        set x [expr {$xR + $column * $pitchR}]
        set y1 [expr {[lindex $yR $row] - $head}]
        set y2 [expr {[lindex $yR [expr {$row + 1}]] - $head}]
        cut_stack $x $y1 1 3
        wire m3 $x $y1 $x $y2
        cut_stack $x $y2 1 3
    }

    # dummy columns, shorted on vss
    foreach column {0 21} {
        set x [expr {$xR + $column * $pitchR}]
        rect m1 [expr {$x - 0.23}] [expr {$yTap - 0.08}] [expr {$x + 0.23}] [expr {[lindex $yR end] + $head + 0.145}]
    }

    # chain end on the dummy column
    set yEnd [expr {[lindex $yR end] - $head}]
    rect m1 [expr {$xR - 0.23}] [expr {$yEnd - 0.145}] [expr {$xR + $pitchR + 0.23}] [expr {$yEnd + 0.145}]

    # nr from the replica's sources to the first unit
    set xNr [lindex [lsort -real $columns(nr)] 0]
    set yNr [expr {$yM - 0.5}]
    set xStart [expr {$xR + $pitchR}]
    set yStart [expr {[lindex $yR 0] - $head}]
    cut_stack $xNr $yNr 2 4
    wire m4 $xStart $yNr $xNr $yNr
    wire m4 $xStart $yStart $xStart $yNr
    cut_stack $xStart $yStart 1 4

    # The filter's plates cover the cell, so every port runs down to its bottom
    # edge, where the macro's wires reach it below Metal5.
    foreach {net x y} [list in [expr {$xFirst - 0.6}] [expr {$pad - 0.11}] \
                           vbn [expr {$xS - 1.25}] [expr {$padS + 0.11}] \
                           vg [expr {$xIn + 1.2}] [expr {$padP - 0.11}]] {
        cut_stack $x $y 1 3
        wire m3 $x 0.15 $x $y
        pin_label $net m3 $x 0.5 1
    }
    set xVdd [lindex $vdd end]
    cut 2 $xVdd [expr {$yF + 2.0}]
    wire m3 $xVdd 0.15 $xVdd $yNtap
    cut_stack $xVdd $yNtap 1 3
    pin_label vdd m3 $xVdd 0.5 1
    set xSc [lindex $out end]
    cut 2 $xSc [expr {$yS - 1.0}]
    wire m3 $xSc 0.15 $xSc [expr {$yM + 1.5}]
    cut 2 $xSc [expr {$yM + 1.5}]
    pin_label out m3 $xSc 0.5 1
    set xEnb [expr {$xK - 1.25}]
    cut 1 $xK [expr {$yK + 0.4}]
    wire m2 $xK [expr {$yK + 0.4}] $xK [expr {$yK + 1.3}]
    wire m2 $xEnb [expr {$yK + 1.3}] $xK [expr {$yK + 1.3}]
    cut 2 $xEnb [expr {$yK + 1.3}]
    wire m3 $xEnb 0.15 $xEnb [expr {$yK + 1.3}]
    pin_label enb m3 $xEnb 0.5 1
    rect m1 [expr {$xR - 0.85}] 0 [expr {$xR - 0.55}] $yTap
    pin_label vss m1 [expr {$xR - 0.7}] 0.5 1

    # inner nets, for the benches' device probes
    pin_label nr m2 [expr {$xIn + 2.0}] [expr {$yM - 0.5}]
    pin_label nd m2 [expr {$xIn + 1.0}] [expr {$yM + 0.5}]
    pin_label nk m1 [expr {$xIn + 2.0}] [expr {$padF + 0.11}]
    pin_label ns m2 $xS [expr {$yS + 1.0}]
    pin_label ncs m1 [expr {$xC + 4.0}] [expr {$padS + 0.11}]
}

file mkdir build/layout
draw_out_stage
gds write build/layout/out_stage.gds
quit -noprompt
