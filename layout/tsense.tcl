# Draws the macro, tsense, from the drawn leaf cells in build/layout.
# Run from the project root after the leaf cells (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tsense.tcl < /dev/null
#
# The output stage's filter covers its devices with a Metal5 plate on vss, so the
# free silicon under it holds the core (bottom band) and the small cells (top left),
# wired on Metal1 to Metal4. The OTA and the mirror, which carry capacitors of their
# own, stand in a column to the east. Nets between the blocks run in two channels:
# Metal2 verticals east of the filter and Metal2 tracks along the top, with Metal3
# and Metal4 coming in from the cells' ports.

source layout/common.tcl

# leaf cell with its own origin at (x, y), turned by orient degrees
proc place {cell orient x y} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# wire that starts or ends on a via stack
proc run {layer x1 y1 x2 y2} {
    wire $layer $x1 $y1 $x2 $y2
}

# Via stack whose middle landings lie along x, for ports between two straps
proc stack_across {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        foreach layer [list m$level m[expr {$level + 1}]] {
            if {$layer in {m1 m5} || ($layer eq "m$from" && $from > 1) || $layer eq "m$to"} {
                rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            } else {
                rect $layer [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
            }
        }
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# port of the macro over the end of its strap or wire, which the LEF takes as the pin
proc macro_pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# inner net label, so that the extraction keeps the schematic's name
proc net_label {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc draw_tsense {} {
    gds readonly true
    foreach cell {out_stage ptat_core ota fvf_mirror monitor powerdown startup} {
        gds read build/layout/$cell.gds
    }
    load tsense

    set width 198.3
    set height 134.0

    # placement; the output stage is turned so that its ports face the top channel
    place out_stage 180 136.6 122.0
    place ptat_core 0 68.1 3.2
    place ota 0 171.7 29.6
    place fvf_mirror 0 169.98 87.35
    place monitor 0 9.5 102.05
    place powerdown 0 31.0 113.6
    place startup 0 9.5 50.0

    # vss: strap along the bottom edge and up the west edge
    rect m3 0 0 $width 3.0
    rect m3 0 0 2.5 103.5

    # vss: the filter's bottom plates, from the strap up through Metal4
    foreach x {20.0 40.0 60.0 85.0 105.0 125.0} {
        cut 3 $x 2.7
        rect m4 [expr {$x - 0.15}] 2.4 [expr {$x + 0.15}] 4.0
        cut 4 $x 3.75
    }

    # vss: core, OTA, start-up, monitor and power-down
    cut_stack 68.8 3.65 1 3
    run m3 68.8 3.0 68.8 3.65
    run m3 148.7 3.0 148.7 4.45
    cut_stack 9.75 50.0 1 3
    run m3 2.5 50.0 9.75 50.0
    cut_stack 9.65 102.57 1 4
    cut_stack 31.25 113.6 1 3
    run m3 31.25 102.57 31.25 113.6
    cut 3 31.25 102.57
    run m4 1.25 102.57 31.25 102.57
    cut 3 1.25 102.57

    # vss: the mirror through the east channel
    set xVss 137.3
    cut 2 $xVss 1.5
    run m2 $xVss 1.5 $xVss 98.7
    cut_stack 145.65 98.7 1 3
    run m3 $xVss 98.7 145.65 98.7
    cut 2 $xVss 98.7

    # vdd: strap along the top edge, down to the monitor's logic and the header. The
    # header carries the whole supply current, and one via of each level would drop
    # about 1 mV, so its feed lands on the header's Metal2 strap with rows of vias.
    rect m4 0 130.6 $width 133.6
    cut_stack 28.3 121.05 1 3
    run m3 28.3 121.05 28.3 131.0
    cut 3 28.3 131.0
    rect m3 31.2 120.95 32.25 133.45
    foreach x {31.5 32.0} {
        cut 2 $x 121.1
    }
    foreach y {131.0 131.6 132.2 132.8} {
        cut 3 31.5 $y
        cut 3 32.0 $y
    }

    # east channel: one Metal2 vertical per net, each turning west into its top track
    set xTrack(vdds) 138.2
    set xTrack(vk) 139.1
    set xTrack(iptat) 140.0
    set xTrack(vbn) 140.9
    set xTrack(va) 141.8
    set xTrack(vb) 142.7
    set xTrack(vg) 143.6
    set xTrack(mout) 144.5
    set yTrack(vdds) 122.6
    set yTrack(vk) 123.4
    set yTrack(iptat) 124.2
    set yTrack(vbn) 125.0
    set yTrack(vg) 125.8
    set yTrack(mout) 126.6
    set yTrack(vt) 127.4
    set yTrack(enb) 128.2
    set yTrack(en) 129.0
    set yTrack(vout) 129.8

    # core ports, Metal3 out of its east side
    foreach {net px py from} {
        vk 135.05 31.0 3
        vbn 117.75 32.9 3
        iptat 117.75 44.4 3
        vg 132.27 49.85 1
        va 123.45 57.66 3
        vb 117.51 58.81 3
        vdds 135.45 62.67 1
    } {
        if {$from < 3} {cut_stack $px $py $from 3}
        run m3 $px $py $xTrack($net) $py
        cut 2 $xTrack($net) $py
    }

    # OTA and mirror ports, Metal3 or Metal4 out of their west sides
    foreach {net px py layer} {
        vdds 147.65 43.28 3
        vb 155.13 22.44 4
        va 155.13 33.24 4
        vbn 168.63 13.12 4
        iptat 151.54 91.45 3
        vdds 153.13 121.27 3
        vg 153.81 114.51 4
    } {
        cut_stack $px $py 1 $layer
        run m$layer $px $py $xTrack($net) $py
        cut_stack $xTrack($net) $py 2 $layer
    }

    # OTA output and mirror output, from the ends of their own Metal2
    cut 2 161.56 41.0
    run m3 161.56 41.0 $xTrack(vg) 41.0
    cut 2 $xTrack(vg) 41.0
    cut 2 156.03 89.64
    run m3 156.03 89.64 $xTrack(vbn) 89.64
    cut 2 $xTrack(vbn) 89.64
    cut_stack 159.28 100.85 2 4
    run m4 159.28 100.85 $xTrack(mout) 100.85
    cut_stack $xTrack(mout) 100.85 2 4

    # east verticals
    run m2 $xTrack(vdds) 43.28 $xTrack(vdds) $yTrack(vdds)
    run m2 $xTrack(vk) 31.0 $xTrack(vk) $yTrack(vk)
    run m2 $xTrack(iptat) 44.4 $xTrack(iptat) $yTrack(iptat)
    run m2 $xTrack(vbn) 13.12 $xTrack(vbn) $yTrack(vbn)
    run m2 $xTrack(va) 33.24 $xTrack(va) 57.66
    run m2 $xTrack(vb) 22.44 $xTrack(vb) 58.81
    run m2 $xTrack(vg) 41.0 $xTrack(vg) $yTrack(vg)
    run m2 $xTrack(mout) 100.85 $xTrack(mout) $yTrack(mout)

    # top tracks, west ends at the furthest port
    run m2 5.6 $yTrack(vdds) $xTrack(vdds) $yTrack(vdds)
    run m2 11.21 $yTrack(vk) $xTrack(vk) $yTrack(vk)
    run m2 47.75 $yTrack(iptat) $xTrack(iptat) $yTrack(iptat)
    run m2 6.4 $yTrack(vbn) $xTrack(vbn) $yTrack(vbn)
    run m2 4.0 $yTrack(vg) $xTrack(vg) $yTrack(vg)
    run m2 99.4 $yTrack(mout) $xTrack(mout) $yTrack(mout)
    run m2 23.53 $yTrack(vt) 68.97 $yTrack(vt)
    run m2 4.8 $yTrack(enb) 63.6 $yTrack(enb)
    run m2 27.3 $yTrack(en) 42.87 $yTrack(en)
    run m2 23.02 $yTrack(vout) 36.58 $yTrack(vout)

    # output stage ports, on the filter's edge
    foreach {net px} {mout 99.4 vbn 89.6 vg 75.6 vdds 72.66 vt 68.97 enb 63.6} {
        run m3 $px 122.0 $px $yTrack($net)
        cut 2 $px $yTrack($net)
    }

    # monitor ports, Metal3 up into the tracks
    foreach {net px py} {
        vdds 9.85 121.12
        vk 11.21 115.15
        en 27.30 119.19
    } {
        cut_stack $px $py 1 3
        run m3 $px $py $px $yTrack($net)
        cut 2 $px $yTrack($net)
    }

    # vg from the monitor's own tab; vout and vt side by side above a strap of the monitor
    run m3 16.955 115.95 16.955 $yTrack(vg)
    cut 2 16.955 $yTrack(vg)
    foreach {net px} {vout 23.02 vt 23.53} {
        rect m1 [expr {$px - 0.15}] 117.35 [expr {$px + 0.15}] 117.65
        rect via1 [expr {$px - 0.1}] 117.4 [expr {$px + 0.1}] 117.6
        rect m2 [expr {$px - 0.15}] 117.32 [expr {$px + 0.15}] 117.82
        cut 2 $px 117.62
        run m3 $px 117.62 $px $yTrack($net)
        cut 2 $px $yTrack($net)
    }

    # power-down ports
    foreach {net px py} {
        vout 36.58 114.35
        iptat 47.75 115.45
    } {
        cut_stack $px $py 1 3
        run m3 $px $py $px $yTrack($net)
        cut 2 $px $yTrack($net)
    }

    # enb and vg come up between the power-down's en and vdds straps, en from its strap
    foreach {net px} {enb 32.75 vg 41.70} {
        stack_across $px 115.72 1 3
        run m3 $px 115.72 $px $yTrack($net)
        cut 2 $px $yTrack($net)
    }
    cut 2 40.6 116.3
    run m3 40.6 116.3 40.6 $yTrack(vdds)
    cut 2 40.6 $yTrack(vdds)
    cut 2 42.87 115.13
    run m3 42.87 115.13 42.87 $yTrack(en)
    cut 2 42.87 $yTrack(en)
    cut_stack 33.8 114.35 1 4
    run m4 33.8 114.35 33.8 $yTrack(vbn)
    cut_stack 33.8 $yTrack(vbn) 2 4

    # start-up ports, west into the channel beside the monitor
    foreach {net px py xc} {
        vg 9.93 51.3 4.0
        enb 11.83 55.05 4.8
        vdds 10.55 55.92 5.6
    } {
        cut_stack $px $py 1 3
        run m3 $xc $py $px $py
        run m3 $xc $py $xc $yTrack($net)
        cut 2 $xc $yTrack($net)
    }
    cut 2 45.5 59.02
    run m3 45.5 59.02 45.5 60.5
    run m3 6.4 60.5 45.5 60.5
    run m3 6.4 60.5 6.4 $yTrack(vbn)
    cut 2 6.4 $yTrack(vbn)

    # pins: en, pm and vout run up to the top edge past the vdd strap
    run m3 27.3 $yTrack(en) 27.3 [expr {$height - 0.15}]
    cut_stack 27.93 118.54 1 3
    run m3 27.93 118.54 30.55 118.54
    run m3 30.55 118.54 30.55 [expr {$height - 0.15}]
    run m3 36.58 $yTrack(vout) 36.58 [expr {$height - 0.15}]

    macro_pin vdd m4 0 130.6 3.0 133.6
    macro_pin vss m3 0 0 3.0 3.0
    foreach {name x} {en 27.3 pm 30.55 vout 36.58} {
        macro_pin $name m3 [expr {$x - 0.15}] [expr {$height - 1.0}] [expr {$x + 0.15}] $height
    }

    # inner nets
    foreach net {vdds vk iptat vbn vg vt enb} {
        net_label $net m2 50.0 $yTrack($net)
    }
    net_label mout m2 120.0 $yTrack(mout)
    net_label va m2 $xTrack(va) 45.0
    net_label vb m2 $xTrack(vb) 45.0
}

file mkdir build/layout
draw_tsense
gds write build/layout/tsense.gds
lef write build/layout/tsense.lef -pinonly
quit -noprompt
