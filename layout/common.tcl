# Procedures shared by every cell script: rectangles, vias and via stacks, wires, taps,
# port labels and the placement of one kit device. Each cell script sources this file.
# A cell script that places devices sets ::prefix, which names its scratch cells.

# rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via stack from metal $from to metal $to
proc via_stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        rect m$level [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect m$upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

# 0.3 um wire along x or y between two centre points
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# One cut of via1 to via4 with a landing on both metals. In a stack the middle
# landings are 0.3 x 0.6 um, because a 0.3 um square misses the minimum area.
proc cut {level x y {landing 0.15}} {
    foreach layer [list [lindex {- m1 m2 m3 m4} $level] [lindex {- m2 m3 m4 m5} $level]] {
        set half [expr {$layer in {m1 m5} ? 0.15 : $landing}]
        rect $layer [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc cut_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level $x $y 0.3
    }
}

# Tap strip along a contact row (x1,y1)-(x2,y2), 0.16 um wide
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
    rect $contact $x1 $y1 $x2 $y2
}

# A port label gets a small area, because Magic writes a pin shape only for those
proc pin_label {name layer x y {port 0}} {
    set half [expr {$port ? 0.1 : 0.0}]
    box values [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
    label $name c $layer
    if {$port} {port make}
}

# Draw one kit device (pmos, nmos, cap_cmim or rppd) in a cell of its own and place it with its diffusion
# centred on (x,y). The generators always draw around the origin, and a
# device with gate contacts on one side only is drawn 0.095 um off centre.
proc device {name kind x y params} {
    load ${::prefix}_$name
    box values 0 0 0 0
    if {$kind eq "cap_cmim"} {
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {doports 0} $params]
        set offset 0
    } elseif {$kind eq "rppd"} {
        # bar 0: the end contacts are squares (CntB.h1); guard 0: no ring of its own
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {bar 0 guard 0 doports 0} $params]
        set offset 0
    } else {
        set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
            {viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0} $params]
        sg13g2::sg13_lv_${kind}_draw $params
        set offset [expr {0.095 * ([dict get $params botc] - [dict get $params topc])}]
    }
    load ${::prefix}_work
    getcell ${::prefix}_$name child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y - $offset}]]
}

# Horizontal Metal2 strap over a row with a via1 on each listed contact
proc strap {y xs} {
    wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    foreach x $xs {cut 1 $x $y}
}

# Metal1 from a source or drain contact to the gate contact of the finger next
# to it, for diodes and dummies. It stops 0.5 um short of the gate centre, well
# inside the gate contact and clear of the finger's other side.
proc gate_tie {column gate y1 y2} {
    if {$column < $gate} {
        rect m1 [expr {$column - 0.13}] $y1 [expr {$gate - 0.5}] $y2
    } else {
        rect m1 [expr {$gate + 0.5}] $y1 [expr {$column + 0.13}] $y2
    }
}
