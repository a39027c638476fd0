# Draws the PTAT core, ptat_core, from the kit's generators.
# Run from the project root (make layout, which then adds EXTBlock over the rppd units):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptat_core.tcl < /dev/null

source layout/common.tcl

# generated cell with its lower left at x y, flattened
proc core_place {cell x y {turn 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    set instance [instance list self]
    select cell $instance
    if {$turn} {
        clockwise 90
    }
    flatten -doinplace
    select clear
}

# substrate tie strip, the kit's own contact procedure
proc core_tie {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

# well tie strip
proc core_well_tie {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    rect nsc $x1 $y1 $x2 $y2
}

proc core_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# vertical M2 at x from y1 to y2, 0.2 um wide like the generators' stripes
proc core_strap {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# via2 from an M2 stripe at x onto the M3 track centred at y
proc core_drop {x y} {
    via_stack [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 2 3
}

# horizontal M3 track centred at y
proc core_track {x1 x2 y {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# dummy shorted on M1 at its bottom gate contacts
proc core_dummy_short {x y stripes width} {
    rect m1 $x [expr {$y + 0.045}] [expr {$x + $width}] [expr {$y + 0.255}]
    foreach stripe $stripes {
        rect m1 [expr {$x + $stripe - 0.15}] [expr {$y + 0.045}] [expr {$x + $stripe + 0.15}] [expr {$y + 0.5}]
    }
}

proc draw_ptat_core {} {
    set pdk $::env(PDK_ROOT)/ihp-sg13g2

    # kit cells, read as they are
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds readonly true
        gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    load ptat_core
    box values 0 0 0 0

    # device cells, w per finger
    set options {doports 0 viagate 0}
    set source [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 2 nf 2 {*}$options]
    set cascode [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 1 nf 2 {*}$options]
    set copy [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 2 nf 1 {*}$options]
    set diode [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.5 l 4 nf 1 {*}$options]
    set sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8 l 2 nf 1 {*}$options]
    set sink_cascode [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8 l 4 nf 2 {*}$options]
    set small_sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 2 nf 1 {*}$options]
    set resistor [magic::gencell_makecell sg13g2::rppd w 1 l 34 bar 0 guard 0 doports 0]
    box values 0 0 0 0

    # floorplan in um, from the HBT array and R1 at the bottom up to the PMOS rows
    set right 68.0
    set y_nmos 26.0
    set y_ncas 35.5
    set y_mp 46.5
    set y_mk 53.04
    set x_vk 62.0

    # substrate ties around the HBT array, then around R1 and the NMOS rows
    core_tie 0.5 0.5 61.9 0.8
    core_tie 0.5 0.5 0.8 45.3
    core_tie 0.5 25.0 $right 25.3
    core_tie 24.0 0.5 24.3 25.3

    core_tie 61.6 0.5 61.9 25.3
    core_tie [expr {$right - 0.3}] 25.0 $right 45.3
    core_tie 0.5 45.0 $right 45.3

    # HBT array, Q1 in the middle
    set x_q1 12.6
    set y_q1 12.9
    for {set row 0} {$row < 3} {incr row} {
        set cy [expr {$y_q1 + 7.5 * ($row - 1)}]
        for {set column 0} {$column < 3} {incr column} {
            set cx [expr {$x_q1 + 7.1 * ($column - 1)}]
            box values 0 0 0 0
            getcell npn13G2 child 0 0 parent ${cx}um ${cy}um
            select clear

            # collector to base on both sides of the emitter
            rect m1 [expr {$cx - 0.9}] [expr {$cy - 1.26}] [expr {$cx - 0.6}] [expr {$cy + 1.25}]
            rect m1 [expr {$cx + 0.6}] [expr {$cy - 1.26}] [expr {$cx + 0.9}] [expr {$cy + 1.25}]

            # The collector's M2 pad stays thin because the emitter's wide M2 is only 0.26 um below it.
            rect m2 [expr {$cx - 0.45}] [expr {$cy + 1.025}] [expr {$cx + 0.45}] [expr {$cy + 1.235}]
            rect m3 [expr {$cx - 0.45}] [expr {$cy + 0.98}] [expr {$cx + 0.45}] [expr {$cy + 1.28}]
            rect via1 [expr {$cx - 0.4}] [expr {$cy + 1.03}] [expr {$cx + 0.4}] [expr {$cy + 1.23}]
            rect via2 [expr {$cx - 0.4}] [expr {$cy + 1.03}] [expr {$cx + 0.4}] [expr {$cy + 1.23}]

            # emitter M2 up to the vss track
            via_stack [expr {$cx - 0.6}] [expr {$cy - 0.4}] [expr {$cx + 0.6}] [expr {$cy + 0.4}] 2 3
        }
        core_track 0.5 24.3 $cy 0.9
        via_stack 0.52 [expr {$cy - 0.3}] 0.78 [expr {$cy + 0.3}] 1 3
        via_stack 24.02 [expr {$cy - 0.3}] 24.28 [expr {$cy + 0.3}] 1 3

        # vr track, broken around Q1 in the middle row
        set y_vr [expr {$cy + 1.13}]
        if {$row == 1} {
            core_track 2.0 [expr {$x_q1 - 6.6}] $y_vr 0.3
            core_track [expr {$x_q1 + 6.6}] 23.4 $y_vr 0.3
            rect m3 [expr {$x_q1 - 0.55}] [expr {$cy + 0.98}] [expr {$x_q1 + 0.55}] [expr {$cy + 1.6}]
            via_stack [expr {$x_q1 - 0.3}] [expr {$cy + 1.1}] [expr {$x_q1 + 0.3}] [expr {$cy + 1.5}] 3 4
        } else {
            core_track 2.0 23.4 $y_vr 0.3
        }
        via_stack 2.05 [expr {$y_vr - 0.1}] 2.35 [expr {$y_vr + 0.1}] 3 4
        via_stack 23.05 [expr {$y_vr - 0.1}] 23.35 [expr {$y_vr + 0.1}] 3 4
    }
    rect m4 2.0 [expr {$y_q1 - 6.52}] 2.4 [expr {$y_q1 + 8.78}]
    rect m4 23.0 [expr {$y_q1 - 6.52}] 23.4 [expr {$y_q1 + 8.78}]

    # R1 along x, from the bottom dummy, R1b, R1a, dummy
    set x_r 25.5
    foreach y {8.9 10.9 12.9 14.9} {
        core_place $resistor $x_r $y 1
    }
    foreach y {8.9 14.9} {
        rect m1 24.0 [expr {$y + 0.02}] [expr {$x_r + 0.335}] [expr {$y + 0.98}]
        rect m1 [expr {$x_r + 34.525}] [expr {$y + 0.02}] 61.9 [expr {$y + 0.98}]
    }
    rect m1 [expr {$x_r + 34.525}] 10.92 [expr {$x_r + 34.815}] 13.88

    # vr from the array to R1b, vb from R1a up on M4
    via_stack [expr {$x_r + 0.06}] 11.2 [expr {$x_r + 0.32}] 11.6 2 3
    rect m3 23.0 11.1 [expr {$x_r + 0.37}] 11.7
    via_stack 23.05 11.25 23.35 11.55 3 4
    via_stack [expr {$x_r + 0.06}] 13.2 [expr {$x_r + 0.32}] 13.6 2 4
    set x_vb [expr {$x_r + 0.19}]

    # NMOS rows, MNd (d) and MNc (c) in common centroid, cascodes above
    set nmos_order {D d c c d D}
    set x_first 2.0
    set pitch_n 9.6
    set y_vss [expr {$y_nmos + 1.0}]
    set y_vbn [expr {$y_nmos + 4.0}]
    set y_nc [expr {$y_nmos + 7.0}]
    set y_vc [expr {$y_ncas + 2.0}]
    set y_iptat [expr {$y_ncas + 6.0}]
    for {set unit 0} {$unit < 6} {incr unit} {
        set kind [lindex $nmos_order $unit]
        set x [expr {$x_first + $pitch_n * $unit}]
        set xb [expr {$x + 3.19}]
        core_place $sink_cascode $x $y_ncas
        core_place $sink $xb $y_nmos
        switch $kind {
            D {set y_end $y_vss}
            d {set y_end $y_vbn}
            c {set y_end $y_nc}
        }

        # cascode ends down to the sink's drain track
        foreach stripe {0.15 8.91} {
            core_strap [expr {$x + $stripe}] [expr {$y_end - 0.3}] [expr {$y_ncas + 0.4}]
            core_drop [expr {$x + $stripe}] $y_end
        }
        core_drop [expr {$xb + 0.15}] $y_vss
        core_drop [expr {$xb + 2.53}] $y_end
        if {$kind eq "D"} {
            core_dummy_short $x $y_ncas {0.15 4.53 8.91} 9.06
            core_dummy_short $xb $y_nmos {0.15 2.53} 2.68
            continue
        }

        # cascode drain, gate stubs
        if {$kind eq "d"} {
            core_drop [expr {$x + 4.53}] $y_vc
        } else {
            core_drop [expr {$x + 4.53}] $y_iptat
        }
        foreach gate {2.34 6.72} {
            set xg [expr {$x + $gate}]
            via_stack [expr {$xg - 0.13}] [expr {$y_ncas + 0.02}] [expr {$xg + 0.13}] [expr {$y_ncas + 0.28}] 1 2
            core_strap $xg $y_ncas [expr {$y_vc + 0.3}]
            core_drop $xg $y_vc
        }
        set xg [expr {$xb + 1.34}]
        via_stack [expr {$xg - 0.13}] [expr {$y_nmos + 0.02}] [expr {$xg + 0.13}] [expr {$y_nmos + 0.28}] 1 2
        core_strap $xg $y_nmos [expr {$y_vbn + 0.3}]
        core_drop $xg $y_vbn
    }
    set x_n1 [expr {$x_first + $pitch_n}]
    set x_n4 [expr {$x_first + 4 * $pitch_n}]
    rect m1 [expr {$x_n1 + 3.59}] [expr {$y_nmos + 0.045}] [expr {$x_n4 + 5.47}] [expr {$y_nmos + 0.255}]
    rect m1 [expr {$x_n1 + 0.4}] [expr {$y_ncas + 0.045}] [expr {$x_n4 + 8.66}] [expr {$y_ncas + 0.255}]
    core_track 0.5 $right $y_vss
    via_stack 0.52 [expr {$y_vss - 0.3}] 0.78 [expr {$y_vss + 0.3}] 1 3
    via_stack [expr {$right - 0.28}] [expr {$y_vss - 0.3}] [expr {$right - 0.02}] [expr {$y_vss + 0.3}] 1 3
    core_track [expr {$x_n1 - 0.2}] [expr {$x_n4 + 9.3}] $y_vbn
    core_track [expr {$x_n1 - 0.2}] [expr {$x_n4 + 9.3}] $y_nc
    core_track [expr {$x_n1 - 0.2}] [expr {$x_n4 + 9.3}] $y_vc
    core_track [expr {$x_n1 - 0.2}] [expr {$x_n4 + 9.3}] $y_iptat

    # vk generator sinks: XMVn (diode) and XMVs
    set x_vn 60.2
    set x_vs 63.4
    core_place $small_sink $x_vn $y_nmos
    core_place $small_sink $x_vs $y_nmos
    rect m1 [expr {$x_vn + 0.4}] [expr {$y_nmos + 0.045}] [expr {$x_vs + 2.28}] [expr {$y_nmos + 0.255}]
    rect m1 [expr {$x_vn + 2.38}] [expr {$y_nmos + 0.045}] [expr {$x_vn + 2.68}] [expr {$y_nmos + 0.5}]
    core_drop [expr {$x_vn + 0.15}] $y_vss
    core_drop [expr {$x_vs + 0.15}] $y_vss
    set x_line_vn [expr {$x_vk + 2.84}]
    set x_line_vk [expr {$x_vk + 4.84}]
    core_drop [expr {$x_vn + 2.53}] [expr {$y_nmos + 3.0}]
    rect m3 [expr {$x_vn + 2.3}] [expr {$y_nmos + 2.8}] [expr {$x_line_vn + 0.3}] [expr {$y_nmos + 3.2}]
    via_stack [expr {$x_line_vn - 0.15}] [expr {$y_nmos + 2.85}] [expr {$x_line_vn + 0.15}] [expr {$y_nmos + 3.15}] 3 4
    core_drop [expr {$x_vs + 2.53}] [expr {$y_nmos + 2.0}]
    rect m3 [expr {$x_vs + 2.3}] [expr {$y_nmos + 1.8}] [expr {$x_line_vk + 0.3}] [expr {$y_nmos + 2.2}]
    via_stack [expr {$x_line_vk - 0.15}] [expr {$y_nmos + 1.85}] [expr {$x_line_vk + 0.15}] [expr {$y_nmos + 2.15}] 3 4

    # PMOS rows, MP1 (A) and MP2 (B) mirrored about the centre, MPc (C), cascodes above
    set pmos_order {D B A C A B C B A D}
    set pitch_p 6.0
    set y_track(D) [expr {$y_mp + 0.87}]
    set y_track(A) [expr {$y_mp + 2.07}]
    set y_track(B) [expr {$y_mp + 3.27}]
    set y_track(C) [expr {$y_mp + 4.47}]
    set y_out(A) [expr {$y_mk + 1.47}]
    set y_out(B) [expr {$y_mk + 2.87}]
    set y_out(C) [expr {$y_mk + 4.27}]
    set y_ntap [expr {$y_mk + 6.36}]
    foreach kind {A B C} {
        set span($kind) {}
    }
    for {set unit 0} {$unit < 10} {incr unit} {
        set kind [lindex $pmos_order $unit]
        set x [expr {$x_first + $pitch_p * $unit}]
        set xk [expr {$x + 1.0}]
        core_place $source $x $y_mp
        core_place $cascode $xk $y_mk

        # source ends and cascode ends on the group's track, source middle on vdd
        foreach stripe {0.46 5.22} {
            core_drop [expr {$x + $stripe}] $y_track($kind)
        }
        core_drop [expr {$x + 2.84}] $y_track(D)
        foreach stripe {0.46 3.22} {
            set xs [expr {$xk + $stripe}]
            core_strap $xs [expr {$y_track($kind) - 0.3}] [expr {$y_mk + 0.4}]
            core_drop $xs $y_track($kind)
        }
        if {$kind eq "D"} {
            core_dummy_short $x $y_mp {0.46 2.84 5.22} 5.68
            core_dummy_short $xk $y_mk {0.46 1.84 3.22} 3.68
            foreach stripe {0.46 3.22} {
                set xs [expr {$xk + $stripe}]
                core_strap $xs [expr {$y_mk + 5.3}] [expr {$y_ntap + 0.15}]
                via_stack [expr {$xs - 0.13}] [expr {$y_ntap - 0.13}] [expr {$xs + 0.13}] [expr {$y_ntap + 0.13}] 1 2
            }
            continue
        }
        core_drop [expr {$xk + 1.84}] $y_out($kind)
        lappend span($kind) [expr {$x + 0.16}] [expr {$x + 5.52}]
    }
    set x_p1 [expr {$x_first + $pitch_p}]
    set x_p8 [expr {$x_first + 8 * $pitch_p}]
    rect m1 [expr {$x_p1 + 0.71}] [expr {$y_mp + 0.045}] [expr {$x_p8 + 4.97}] [expr {$y_mp + 0.255}]
    rect m1 [expr {$x_p1 + 1.71}] [expr {$y_mk + 0.045}] [expr {$x_p8 + 3.97}] [expr {$y_mk + 0.255}]
    core_track $x_first [expr {$x_vk + 0.8}] $y_track(D)
    foreach kind {A B C} {
        set ends [lsort -real $span($kind)]
        core_track [lindex $ends 0] [lindex $ends end] $y_track($kind)
    }

    # cascode outputs: va to Q1, vb to R1a, vc to the NMOS cascode gates
    set x_va $x_q1
    set x_vc 30.0
    set ends [lsort -real [concat $span(A) [expr {$x_va - 0.5}]]]
    core_track [lindex $ends 0] [lindex $ends end] $y_out(A)
    set ends [lsort -real [concat $span(B) [expr {$x_vb - 0.5}]]]
    core_track [lindex $ends 0] [lindex $ends end] $y_out(B)
    set ends [lsort -real [concat $span(C) [expr {$x_vc - 0.5}]]]
    core_track [lindex $ends 0] [lindex $ends end] $y_out(C)
    rect m4 [expr {$x_va - 0.4}] [expr {$y_q1 + 1.0}] [expr {$x_va + 0.4}] [expr {$y_out(A) + 0.3}]
    via_stack [expr {$x_va - 0.3}] [expr {$y_out(A) - 0.2}] [expr {$x_va + 0.3}] [expr {$y_out(A) + 0.2}] 3 4
    rect m4 [expr {$x_vb - 0.25}] 13.15 [expr {$x_vb + 0.25}] [expr {$y_out(B) + 0.3}]
    via_stack [expr {$x_vb - 0.2}] [expr {$y_out(B) - 0.2}] [expr {$x_vb + 0.2}] [expr {$y_out(B) + 0.2}] 3 4
    rect m4 [expr {$x_vc - 0.25}] [expr {$y_vc - 0.3}] [expr {$x_vc + 0.25}] [expr {$y_out(C) + 0.3}]
    via_stack [expr {$x_vc - 0.2}] [expr {$y_out(C) - 0.2}] [expr {$x_vc + 0.2}] [expr {$y_out(C) + 0.2}] 3 4
    via_stack [expr {$x_vc - 0.2}] [expr {$y_vc - 0.2}] [expr {$x_vc + 0.2}] [expr {$y_vc + 0.2}] 3 4

    # vk generator. The gate bars of both rows reach XMVp and XMVd on M1 under the end dummies.
    core_place $copy $x_vk $y_mp
    core_place $diode $x_vk $y_mk
    set x_end [expr {$x_p8 + 4.97}]
    rect m1 [expr {$x_end - 0.3}] [expr {$y_mp - 0.6}] $x_end [expr {$y_mp + 0.255}]
    rect m1 [expr {$x_end - 0.3}] [expr {$y_mp - 0.6}] [expr {$x_vk + 1.01}] [expr {$y_mp - 0.3}]
    rect m1 [expr {$x_vk + 0.71}] [expr {$y_mp - 0.6}] [expr {$x_vk + 1.01}] [expr {$y_mp + 0.255}]
    set x_end [expr {$x_p8 + 3.97}]
    rect m1 [expr {$x_end - 0.3}] [expr {$y_mk - 0.5}] $x_end [expr {$y_mk + 0.255}]
    rect m1 [expr {$x_end - 0.3}] [expr {$y_mk - 0.5}] [expr {$x_vk + 1.01}] [expr {$y_mk - 0.2}]
    rect m1 [expr {$x_vk + 0.71}] [expr {$y_mk - 0.5}] [expr {$x_vk + 1.01}] [expr {$y_mk + 0.255}]
    core_drop [expr {$x_vk + 0.46}] $y_track(D)
    core_drop $x_line_vn [expr {$y_mp + 2.67}]
    via_stack [expr {$x_line_vn - 0.15}] [expr {$y_mp + 2.52}] [expr {$x_line_vn + 0.15}] [expr {$y_mp + 2.82}] 3 4
    rect m4 [expr {$x_line_vn - 0.2}] [expr {$y_nmos + 2.8}] [expr {$x_line_vn + 0.2}] [expr {$y_mp + 2.87}]

    # XMVd: diode on vk, source to the well tie
    rect m1 [expr {$x_vk + 4.3}] [expr {$y_mk + 0.045}] [expr {$x_vk + 4.99}] [expr {$y_mk + 0.255}]
    rect m1 [expr {$x_vk + 4.69}] [expr {$y_mk + 0.045}] [expr {$x_vk + 4.99}] [expr {$y_mk + 0.5}]
    core_strap [expr {$x_vk + 0.46}] [expr {$y_mk + 1.3}] [expr {$y_ntap + 0.15}]
    via_stack [expr {$x_vk + 0.33}] [expr {$y_ntap - 0.13}] [expr {$x_vk + 0.59}] [expr {$y_ntap + 0.13}] 1 2
    via_stack [expr {$x_line_vk - 0.13}] [expr {$y_mk + 0.7}] [expr {$x_line_vk + 0.13}] [expr {$y_mk + 1.0}] 2 4
    rect m4 [expr {$x_line_vk - 0.2}] [expr {$y_nmos + 1.8}] [expr {$x_line_vk + 0.2}] [expr {$y_mk + 1.05}]

    # n-well and its tie
    rect nwell 1.8 [expr {$y_mp - 0.2}] $right [expr {$y_ntap + 0.6}]
    core_well_tie 2.4 [expr {$y_ntap - 0.15}] [expr {$right - 0.7}] [expr {$y_ntap + 0.15}]

    # ports
    core_label vdd m3 10.0 $y_track(D)
    core_label vss m3 10.0 $y_vss
    core_label vg m1 [expr {$x_p1 + 5.84}] [expr {$y_mp + 0.15}]
    core_label vk m1 [expr {$x_p1 + 4.3}] [expr {$y_mk + 0.15}]
    core_label va m3 20.0 $y_out(A)
    core_label vb m3 20.0 $y_out(B)
    core_label vbn m3 30.0 $y_vbn
    core_label iptat m3 30.0 $y_iptat
}

file mkdir build/layout
draw_ptat_core
gds write build/layout/ptat_core.gds
quit -noprompt
