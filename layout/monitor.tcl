# Draws the process monitor, monitor, from the kit's generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/monitor.tcl < /dev/null

source layout/common.tcl

set ::prefix monitor

# Metal1 from a gate pad (centre x gate, width pad) over to the source or
# drain column beside it, which ends at column_top below the pad
proc monitor_tie {column gate pad column_top pad_bottom} {
    set half [expr {$pad / 2.0}]
    rect m1 [expr {min($column - 0.13, $gate - $half)}] $pad_bottom \
        [expr {max($column + 0.13, $gate + $half)}] [expr {$pad_bottom + 0.16}]
    rect m1 [expr {$column - 0.13}] $column_top [expr {$column + 0.13}] [expr {$pad_bottom + 0.16}]
}

# Metal1 column of a source or drain carried on from y1 to y2
proc monitor_column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc draw_monitor {} {
    # Rows: the NMOS row at yN over the substrate tie, the clamp chains at yS,
    # the gate tracks, then the PMOS row on vdds at yP under its well tie.
    # The mode logic sits on its own vdd well at the right.
    set yN 5.5
    set yS 10.75
    set yP 15.9
    set ySwitch [expr {$yP - 1.5}]
    set yTap 19.0

    set long {w 8 l 1 nf 1 topc 1 botc 0}
    set unit {w 5 l 0.13 topc 1 botc 0}
    set switch {w 2 l 0.13 nf 1 topc 0 botc 1}

    load monitor_work

    # MNm interdigitated with its replica MNr, the follower MNf split at the
    # ends, so the three share one centroid
    device follower_left nmos 1.20 $yN $long
    device monitor_left nmos 2.845 $yN [dict merge $unit {nf 1}]
    device replica_left nmos 4.49 $yN $long
    device monitor_middle nmos 6.39 $yN [dict merge $unit {nf 2}]
    device replica_right nmos 8.29 $yN $long
    device monitor_right nmos 9.935 $yN [dict merge $unit {nf 1}]
    device follower_right nmos 11.58 $yN $long

    # follower sink: nb vss vm vss, so MBd beside MSa and MSb
    device sink nmos 16.64 $yN {w 8 l 2 nf 3 topc 1 botc 0 conn_gates 1}

    # clamp chains, every gate on selb: vm cm vss sel, then mg cg vss cb2 cb1 nb
    set chain {w 0.15 l 0.13 topc 1 botc 0 conn_gates 1}
    device chain_vm nmos 6.105 $yS [dict merge $chain {nf 3}]
    device chain_mg nmos 10.88 $yS [dict merge $chain {nf 5}]

    # PMOS row on vdds: MFd, the feed cascode, its switch, the feed with the
    # sink's bias source, the bias switch and cascode, then the output switches
    device follower_drain pmos 0.75 $ySwitch $switch
    device feed_cascode pmos 2.585 $yP {w 5 l 0.5 nf 2 topc 0 botc 1 conn_gates 1}
    device feed_switch pmos 4.42 $ySwitch $switch
    device feed pmos 7.445 $yP {w 5 l 1 nf 3 topc 0 botc 1}
    device bias_switch pmos 10.47 $ySwitch $switch
    device bias_cascode pmos 11.865 $yP {w 5 l 0.5 nf 1 topc 0 botc 1}
    device output_p pmos 13.515 $ySwitch [dict merge $switch {nf 2}]

    # NMOS output switches, then the mode logic
    device output_n nmos 15.5 15.1 {w 1 l 0.13 nf 2 topc 1 botc 0}
    device logic_n nmos 18.055 16.05 {w 0.3 l 0.13 nf 2 topc 1 botc 0}
    device logic_p pmos 17.8 17.6 {w 0.3 l 0.13 nf 3 topc 0 botc 1}

    flatten monitor
    load monitor
    cellname delete monitor_work

    # wells and ties
    rect nwell 0.03 12.8 14.49 19.45
    rect nwell 16.3 16.8 19.4 19.45
    tap ntap 0.4 [expr {$yTap - 0.08}] 14.1 [expr {$yTap + 0.08}]
    tap ntap 16.75 [expr {$yTap - 0.08}] 19.05 [expr {$yTap + 0.08}]
    tap ptap 0.2 0.52 20.6 0.68

    # MNm gates onto mm, MNr gates onto mg
    set padN [expr {$yN + 2.64}]
    set topN [expr {$yN + 2.43}]
    monitor_tie 3.10 2.845 0.26 $topN $padN
    monitor_tie 5.88 6.135 0.26 $topN $padN
    monitor_tie 6.90 6.645 0.26 $topN $padN
    monitor_tie 9.68 9.935 0.26 $topN $padN
    set padL [expr {$yN + 4.14}]
    set topL [expr {$yN + 3.93}]
    monitor_tie 5.18 4.49 0.96 $topL $padL
    monitor_tie 7.60 8.29 0.96 $topL $padL

    # mg along the pads of MNr and MNf
    set yMg [expr {$yN + 4.22}]
    strap $yMg {1.20 4.49 8.29 11.58}

    # mm, fd and vm tracks through the row
    strap [expr {$yN - 1.0}] {3.10 3.80 5.88 6.90 8.98 9.68}
    strap $yN {1.89 10.89}
    wire m2 0.495 $yN 1.89 $yN
    strap [expr {$yN + 1.0}] {0.51 12.27 17.83}

    # sources on vss down to the tie
    foreach x {2.59 6.39 10.19} {
        monitor_column $x 0.6 $topN
    }
    foreach x {15.45 20.21} {
        monitor_column $x 0.6 [expr {$yN - 3.93}]
    }

    # sink gates on nb
    monitor_column 13.07 $topL [expr {$padL + 0.16}]

    # clamp chains: every source and drain carried down to y0 for its via and area
    set y0 10.15
    set yC [expr {$yS + 0.04}]
    foreach x {5.25 5.82 6.39 6.96 9.455 10.025 10.595 11.165 11.735 12.305} {
        monitor_column $x $y0 $yC
    }
    set yV [expr {$yS - 0.3}]

    # chain vm: vm down to its track, vss down to MNm's middle source, sel up
    cut_stack 5.25 $yV 1 3
    wire m3 5.25 [expr {$yN + 1.0}] 5.25 $yV
    cut 2 5.25 [expr {$yN + 1.0}]
    cut_stack 6.39 $yV 1 3
    cut_stack 6.39 [expr {$yN + 2.0}] 1 3
    wire m3 6.39 [expr {$yN + 2.0}] 6.39 $yV
    cut_stack 6.96 $yV 1 3

    # chain mg: mg down to its strap, vss over to MNm's right source, nb to the sink
    cut 1 9.455 $yV
    wire m2 9.455 $yMg 9.455 $yV
    cut_stack 10.19 [expr {$yN + 2.0}] 1 3
    wire m3 10.19 [expr {$yN + 2.0}] 10.19 $yV
    rect m3 10.04 [expr {$yV - 0.3}] 10.745 [expr {$yV + 0.15}]
    cut_stack 10.595 $yV 1 3
    cut_stack 12.305 $yV 1 3
    wire m2 12.305 $yV 13.07 $yV
    wire m2 13.07 $yMg 13.07 $yV
    cut 1 13.07 $yMg

    # gate tracks under the PMOS row
    set ySelb 11.55
    set ySel 12.15
    set yVk 12.75
    wire m2 0.75 $ySelb 16.5 $ySelb
    wire m2 6.96 $ySel 17.035 $ySel
    wire m2 2.585 $yVk 11.865 $yVk
    wire m3 6.96 $yV 6.96 $ySel
    cut 2 6.96 $ySel

    # chain gates up to selb
    rect m1 5.975 [expr {$yS + 0.41}] 6.235 [expr {$ySelb + 0.15}]
    cut 1 6.105 $ySelb

    # PMOS gate pads down to their tracks
    set padP [expr {$yP - 2.8}]
    foreach x {0.75 4.42 13.26} {
        rect m1 [expr {$x - 0.13}] $ySelb [expr {$x + 0.13}] [expr {$padP + 0.16}]
        cut 1 $x $ySelb
    }
    rect m1 10.34 [expr {$yS + 0.25}] 10.60 [expr {$padP + 0.16}]
    cut 1 10.47 $ySelb
    rect m1 13.64 $ySel 13.90 [expr {$padP + 0.16}]
    cut 1 13.77 $ySel
    foreach x {2.585 11.865} {
        rect m1 [expr {$x - 0.13}] $yVk [expr {$x + 0.13}] [expr {$padP + 0.16}]
        cut 1 $x $yVk
    }

    # feed gates on vg: MPa's two pads, then MBp's with the port tab below
    rect m1 5.585 $padP 7.925 [expr {$padP + 0.16}]
    rect m1 7.925 $padP 9.305 [expr {$padP + 0.16}]
    rect m1 8.575 12.8 9.075 [expr {$padP + 0.16}]

    # vg tab between MPa's columns, where the macro's wire comes down
    rect m1 7.305 13.1 7.605 14.05
    cut_stack 7.455 13.9 1 3

    # vdds sources up to the well tie
    set topP [expr {$yP + 2.43}]
    monitor_column 1.005 [expr {$ySwitch + 0.93}] [expr {$yTap - 0.08}]
    foreach x {5.375 8.135} {
        monitor_column $x $topP [expr {$yTap - 0.08}]
    }

    # fd from MFd down to its track
    cut_stack 0.495 $ySwitch 1 3
    wire m3 0.495 $yN 0.495 $ySwitch
    cut 2 0.495 $yN

    # feed: mg from the cascode down to its strap, s2 and s1 across
    cut_stack 2.585 14.0 1 3
    wire m3 2.585 $yMg 2.585 14.0
    cut 2 2.585 $yMg
    strap 16.5 {1.705 3.465}
    rect m1 3.335 14.25 4.295 14.55
    strap 14.9 {4.675 6.755}

    # bias: b1 and b2 across, nb down to the chain
    rect m1 9.385 14.25 10.345 14.55
    rect m1 10.595 14.25 11.555 14.55
    cut_stack 12.305 14.0 1 3
    wire m3 12.305 $yV 12.305 14.0

    # output switches: vm down to its track, vm, vout and vt across to the NMOS pair
    foreach x {14.99 15.5 16.01} {
        monitor_column $x 13.55 14.67
    }
    cut 1 13.005 13.7
    cut 2 13.005 13.7
    wire m3 13.005 [expr {$yN + 1.0}] 13.005 13.7
    cut 2 13.005 [expr {$yN + 1.0}]
    strap 13.7 {13.005 14.99}
    strap 14.3 {13.515 15.5}
    strap 14.9 {14.025 16.01}

    # mode logic: en and pm straps, selb and sel out, vss and vdd
    rect m1 17.67 16.34 17.93 17.31
    rect m1 18.18 16.34 18.44 17.31
    rect m1 17.16 15.6 17.42 17.31
    rect m1 17.16 15.6 17.675 15.9
    foreach x {17.545 18.055 18.565} {
        monitor_column $x 15.5 16.13
    }
    monitor_column 17.035 17.68 18.05
    monitor_column 18.055 17.68 18.6
    foreach x {17.545 18.565} {
        monitor_column $x 17.68 [expr {$yTap - 0.08}]
    }

    # selb: switch pad, logic, and down to its track
    strap 16.0 {15.755 17.29}
    cut 2 16.5 16.0
    cut 2 16.5 $ySelb
    cut 1 18.055 18.45
    wire m2 16.5 18.45 18.055 18.45
    cut 2 16.5 18.45
    wire m3 16.5 $ySelb 16.5 18.45

    # sel: logic, switch pad, and down to its track
    cut 1 17.035 17.9
    cut 2 17.035 17.9
    rect m2 16.885 17.75 17.4 18.05
    wire m3 17.035 $ySel 17.035 17.9
    cut 2 17.035 $ySel
    rect m1 15.115 15.74 15.375 16.75
    cut 1 15.245 16.6
    wire m2 15.245 16.6 17.035 16.6
    cut 2 17.035 16.6

    # logic vss over to the sink's source
    cut_stack 18.565 15.65 1 3
    wire m3 18.565 15.65 20.21 15.65
    wire m3 20.21 9.0 20.21 15.65
    cut_stack 20.21 9.0 1 3

    # ports
    pin_label vdd m1 18.565 18.5 1
    pin_label vdds m1 5.375 18.6 1
    pin_label vss m1 6.39 2.0 1
    pin_label en m1 17.8 16.8 1
    pin_label pm m1 18.31 16.8 1
    pin_label vg m1 8.825 12.95 1
    pin_label vk m2 7.0 $yVk 1
    pin_label vt m2 14.5 14.9 1
    pin_label vout m2 14.5 14.3 1

    # The feed's inner nets keep their names under a slip in this layout, so that
    # the monitor bench still finds the feed's devices by their nets.
    pin_label mg m2 3.0 $yMg
    pin_label s1 m2 5.7 14.9
    pin_label s2 m2 2.585 16.5
}

file mkdir build/layout
draw_monitor
gds write build/layout/monitor.gds
quit -noprompt
