# Draws the start-up, startup, from the kit's generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/startup.tcl < /dev/null

source layout/common.tcl

set ::prefix startup

proc draw_startup {} {
    # Rows: the NMOS at yN over the substrate tie, the pull-up in rows B and A
    # in one well under its tie, XMNs upright at the east end. Each finger of a
    # 10 um stack is one device of the chain, so the diffusion between fingers
    # is the node between them.
    set yN 2.0
    set yB 4.8
    set yA 6.0
    set yTap 7.2
    set xP 17.5
    set xK 11.0
    set xH 23.0
    set xS 36.0
    set yS 4.8

    set long {w 0.15 l 10 topc 1 botc 0}

    load startup_work

    # pull-up: vdd p1 p2 p3 in row A, p3 p4 p5 sense in row B
    device rowa pmos $xP $yA [dict merge $long {nf 3}]
    device rowb pmos $xP $yB [dict merge $long {nf 3}]

    # kick: vg k1 vss
    device kick nmos $xK $yN [dict merge $long {nf 2}]

    # XMNs as one 8 um finger. Four 2 um fingers match it in LVS but not in
    # simulation: their narrow-width effect leaves sense higher, and the hold's
    # leakage at fast and 85 degC rises from 0.0068 to 0.0097 % of the pull-up current.
    device sense nmos $xS $yS {w 8 l 2 nf 1 topc 1 botc 0}

    # hold: vss h2 h1 sense; pads level with the kick's
    device hold nmos $xH [expr {$yN + 0.04}] {w 0.15 l 0.13 nf 3 topc 1 botc 0 conn_gates 1}

    flatten startup
    load startup
    cellname delete startup_work

    # The pads between fingers of a chain carry no wire, and alone they miss
    # the minimum Metal1 area, so each gets 0.2 um more away from its gates.
    foreach {y xs} [list $yA {-5.22 5.22} $yB {-5.22 5.22}] {
        foreach dx $xs {
            set x [expr {$xP + $dx}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.285}] [expr {$x + 0.13}] [expr {$y - 0.005}]
        }
    }
    rect m1 [expr {$xK - 0.13}] [expr {$yN - 0.285}] [expr {$xK + 0.13}] [expr {$yN - 0.005}]
    foreach dx {-0.285 0.285} {
        set x [expr {$xH + $dx}]
        rect m1 [expr {$x - 0.13}] [expr {$yN - 0.28}] [expr {$x + 0.13}] $yN
    }

    # well and ties
    rect nwell 0.8 4.0 34.2 7.6
    tap ntap 1.2 [expr {$yTap - 0.08}] 33.8 [expr {$yTap + 0.08}]
    tap ptap 0.3 0.0 37.5 0.16

    # Pull-up gates on enb. The gate strips of a narrow 10 um finger sit 0.145 um
    # from its pads, so they are joined on Metal2, not across the pads on Metal1.
    foreach y [list $yA $yB] {
        set xs {}
        foreach dx {-10.44 0 10.44} {
            lappend xs [expr {$xP + $dx}]
            cut 1 [expr {$xP + $dx}] [expr {$y + 0.3}]
        }
        wire m2 [lindex $xs 0] [expr {$y + 0.3}] [lindex $xs end] [expr {$y + 0.3}]
    }
    wire m2 [expr {$xP - 10.44}] [expr {$yB + 0.3}] [expr {$xP - 10.44}] [expr {$yA + 0.3}]

    # vdd from the top of the chain to the well tie
    set xEnd [expr {$xP - 15.66}]
    rect m1 1.05 [expr {$yA - 0.085}] [expr {$xEnd + 0.13}] [expr {$yA + 0.075}]
    rect m1 1.05 [expr {$yA - 0.085}] 1.35 [expr {$yTap + 0.08}]

    # p3 round the east end of the rows
    set xEnd [expr {$xP + 15.66}]
    foreach y [list $yA $yB] {
        rect m1 [expr {$xEnd - 0.13}] [expr {$y - 0.085}] 33.95 [expr {$y + 0.075}]
    }
    rect m1 33.65 [expr {$yB - 0.085}] 33.95 [expr {$yA + 0.075}]

    # sense: row B's end, the kick gates, the hold's top, the XMNs drain
    set ySense [expr {$yN + 0.3}]
    rect m1 1.25 [expr {$yB - 0.085}] [expr {$xP - 15.53}] [expr {$yB + 0.075}]
    cut 1 1.4 [expr {$yB - 0.005}]
    wire m2 1.4 $ySense 1.4 [expr {$yB - 0.005}]
    wire m2 1.4 $ySense [expr {$xS - 1.19}] $ySense
    foreach x [list [expr {$xK - 5.22}] [expr {$xK + 5.22}] [expr {$xS - 1.19}]] {
        cut 1 $x $ySense
    }
    rect m1 [expr {$xH + 0.725}] [expr {$yN - 0.08}] [expr {$xH + 1.45}] [expr {$yN + 0.08}]
    cut 1 [expr {$xH + 1.3}] $yN

    # vss: kick and hold joined at their feet, XMNs source, down to the tie
    rect m1 [expr {$xK + 10.31}] 0.1 [expr {$xK + 10.57}] [expr {$yN + 0.075}]
    rect m1 [expr {$xK + 10.31}] [expr {$yN - 0.125}] [expr {$xH - 0.725}] [expr {$yN + 0.075}]
    rect m1 [expr {$xS + 1.06}] 0.1 [expr {$xS + 1.32}] [expr {$yS - 3.9}]

    # hold gates up to the enb strap of row B
    rect m1 [expr {$xH - 0.1}] [expr {$yN + 0.33}] [expr {$xH + 0.1}] [expr {$yN + 1.15}]
    cut 1 $xH [expr {$yN + 1.0}]
    wire m2 $xH [expr {$yN + 1.0}] $xH [expr {$yB + 0.3}]

    # XMNs gate up to the vbn pin
    set yGate [expr {$yS + 4.22}]
    cut 1 $xS $yGate
    wire m2 $xS $yGate [expr {$xS + 1.0}] $yGate

    # ports
    rect m1 [expr {$xK - 10.57}] 1.3 [expr {$xK - 10.31}] $yN
    pin_label vdd m1 1.2 [expr {$yTap - 0.5}] 1
    pin_label vss m1 [expr {$xK + 10.44}] 1.0 1
    pin_label vg m1 [expr {$xK - 10.44}] 1.5 1
    pin_label vbn m2 [expr {$xS + 0.7}] $yGate 1
    pin_label enb m2 $xH [expr {$yN + 2.0}] 1
}

file mkdir build/layout
draw_startup
gds write build/layout/startup.gds
quit -noprompt
