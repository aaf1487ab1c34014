# ============================================================================
# limiting_amp.tcl        Magic drawing of ch_stage and limiting_amp
# ============================================================================
# Run from the project root by make layout.
# Lengths are in um. The P half sits left of the stage's vertical axis and the
# N half right of it, mirrored, and the pairs and tails straddle the axis.

# ----------------------------------------------------------------------------
# Device sizes, from cells/ch_stage.spice
# ----------------------------------------------------------------------------
set IN_W          3.0      ;# input pair finger (W 6, nf 2, four halves)
set IN_L          0.15
set IN_GATE       nfet     ;# Magic type of nfet_01v8
set PAIR_W        5.0      ;# second pair finger (W 60, nf 12 a side)
set PAIR_L        0.15
set PAIR_UNITS    6        ;# two-finger units a side
set TAIL_W        1.0      ;# tail finger, the NB diode's unit
set TAIL_L        0.5
set TAIL1_FINGERS 96
set TAIL2_FINGERS 192
set TAIL_ROWS     8
set RX_W          1.41     ;# X loads
set RX_L          3.0
set RL_W          2.85     ;# output loads
set RL_L          1.5
set RF_W          1.41     ;# feedback
set RF_L          24.0
set CN_SIDE       1.5      ;# negative Miller capacitor, square

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set SD            0.29     ;# source and drain length, as the schematic's ad and as assume
set CELL_W        34.0
set AXIS          17.0
set RING          0.5      ;# substrate tap ring
set TRUNK         0.8      ;# metal3 net trunks
set X_OUTP        3.5      ;# trunk centres, the N side mirrored about AXIS
set X_XP          6.5
set X_GP          8.0
set X_TAIL1       10.0
set X_TAIL2       13.0
set X_INP         2.2
set X_CN          13.5
set X_NB          1.3      ;# metal2 supply trunks at the cell sides
set X_VDD         32.7

set Y_TAIL        5.75     ;# first tail row
set Y_PAIR        23.0     ;# second pair diffusion
set Y_IN          30.1     ;# input pair diffusion
set Y_CN          37.0     ;# capacitor bottom edge
set Y_RFP         43.5     ;# feedback resistor centres
set Y_RFN         45.5
set Y_RTOP        54.16    ;# top of the load resistor heads
set CELL_H        56.2

set OUT_DIR       build/gds

units internal
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc fmt {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc mirror {x} {
    return [expr {2.0 * $::AXIS - $x}]
}

# Row frame: v runs from the diffusion edge towards the gate bar side.
proc frame {base dir} {
    set ::row_base $base
    set ::row_dir $dir
}

proc y_of {v} {
    return [expr {$::row_base + $::row_dir * $v}]
}

proc rrect {layer x1 v1 x2 v2} {
    rect $layer $x1 [y_of $v1] $x2 [y_of $v2]
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Via stacks, centred on (x, y)
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# One diffusion with a poly finger per entry of gates and a source or drain
# per entry of nets. A gate named in bars joins a contacted poly bar on that
# side (top = far side of v). A gate named "dummy" is tied by local
# interconnect to the outer diffusion beside it. Returns the x centres of the
# diffusion contacts, and for each gate bar its x span and the y of its metal1.
proc mos_row {x0 w l gate_type gates nets bars} {
    set pitch [expr {$l + $::SD}]
    set count [llength $gates]
    set length [expr {$count * $l + ($count + 1) * $::SD}]
    rrect ndiff $x0 0 [expr {$x0 + $length}] $w

    # Fingers
    set spans [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set left [expr {$x0 + $::SD + $i * $pitch}]
        set right [expr {$left + $l}]
        set top [expr {$w + 0.13}]
        set bottom -0.13
        if {$gate eq "dummy"} {
            set top [expr {$w + 0.70}]
        } elseif {[dict exists $bars $gate]} {
            if {[dict get $bars $gate] eq "top"} {
                set top [expr {$w + 0.70}]
            } else {
                set bottom [expr {-0.70}]
            }
            if {![dict exists $spans $gate]} {dict set spans $gate [list $left $right]}
            dict set spans $gate [list [lindex [dict get $spans $gate] 0] $right]
        }
        rrect poly $left $bottom $right $top
        rrect $gate_type $left 0 $right $w
        if {$gate eq "dummy"} {
            set centre [expr {($left + $right) / 2.0}]
            set half [expr {max($l, 0.27) / 2.0}]
            set outer [expr {$i == 0 ? $left - $::SD / 2.0 : $right + $::SD / 2.0}]
            rrect poly [expr {$centre - $half}] [expr {$w + 0.35}] [expr {$centre + $half}] [expr {$w + 0.70}]
            rrect pc [expr {$centre - 0.085}] [expr {$w + 0.44}] [expr {$centre + 0.085}] [expr {$w + 0.61}]
            if {$i == 0} {
                rrect li [expr {$outer - 0.085}] [expr {$w + 0.44}] [expr {$centre + 0.165}] [expr {$w + 0.61}]
            } else {
                rrect li [expr {$centre - 0.165}] [expr {$w + 0.44}] [expr {$outer + 0.085}] [expr {$w + 0.61}]
            }
            rrect li [expr {$outer - 0.085}] $w [expr {$outer + 0.085}] [expr {$w + 0.61}]
        }
    }

    # Source and drain contacts
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x0 + $i * $pitch + $::SD / 2.0}]
        lappend centres $x
        rrect ndc [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
        rrect li [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$w + 0.02}]
        rrect mcon [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
        rrect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $w
    }

    # Gate bars
    set ends [dict create]
    dict for {gate span} $spans {
        lassign $span left right
        if {[dict get $bars $gate] eq "top"} {
            set v1 [expr {$w + 0.35}]
            set sign 1
        } else {
            set v1 -0.35
            set sign -1
        }
        set v2 [expr {$v1 + $sign * 0.35}]
        set c1 [expr {$v1 + $sign * 0.09}]
        set c2 [expr {$v1 + $sign * 0.26}]
        rrect poly $left $v1 $right $v2
        rrect pc [expr {$left + 0.1}] $c1 [expr {$right - 0.1}] $c2
        rrect li [expr {$left + 0.02}] $c1 [expr {$right - 0.02}] $c2
        rrect mcon [expr {$left + 0.1}] $c1 [expr {$right - 0.1}] $c2
        rrect m1 [expr {$left + 0.04}] $v1 [expr {$right - 0.04}] [expr {$v1 + $sign * 0.4}]
        dict set ends $gate [list $left $right [y_of [expr {$v1 + $sign * 0.2}]]]
    }
    return [list $centres $ends]
}

# Metal2 line across a row, with a via on every contact of its net
proc row_line {centres nets net v1 v2 x1 x2} {
    set x1 [expr {min($x1, [lindex $centres 0] - 0.2)}]
    set x2 [expr {max($x2, [lindex $centres end] + 0.2)}]
    rrect m2 $x1 $v1 $x2 $v2
    foreach x $centres name $nets {
        if {$name eq $net} {
            rrect via1 [expr {$x - 0.13}] [expr {$v1 + 0.02}] [expr {$x + 0.13}] [expr {$v2 - 0.02}]
        }
    }
}

# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------
# High-resistance poly with the kit's 2.16 um contact heads. The drawn body
# is 0.16 um shorter than l, which extraction adds back. Returns the centres
# of the two heads, low end first.
proc poly_res {cx cy w l orient} {
    set body [expr {$l / 2.0 - 0.08}]
    set half [expr {$w / 2.0}]
    set shapes [list \
        ppres  [expr {-$half}] [expr {-$body}] $half $body \
        xpc    [expr {-$half}] $body $half [expr {$body + 2.16}] \
        xpc    [expr {-$half}] [expr {-$body - 2.16}] $half [expr {-$body}] \
        mcon   [expr {-$half + 0.08}] [expr {$body + 0.085}] [expr {$half - 0.08}] [expr {$body + 2.07}] \
        mcon   [expr {-$half + 0.08}] [expr {-$body - 2.07}] [expr {$half - 0.08}] [expr {-$body - 0.085}] \
        m1     [expr {-$half + 0.05}] [expr {$body + 0.025}] [expr {$half - 0.05}] [expr {$body + 2.13}] \
        m1     [expr {-$half + 0.05}] [expr {-$body - 2.13}] [expr {$half - 0.05}] [expr {-$body - 0.025}]]
    foreach {layer a1 b1 a2 b2} $shapes {
        if {$orient eq "v"} {
            rect $layer [expr {$cx + $a1}] [expr {$cy + $b1}] [expr {$cx + $a2}] [expr {$cy + $b2}]
        } else {
            rect $layer [expr {$cx + $b1}] [expr {$cy + $a1}] [expr {$cx + $b2}] [expr {$cy + $a2}]
        }
    }
    set reach [expr {$body + 1.08}]
    if {$orient eq "v"} {
        return [list [list $cx [expr {$cy - $reach}]] [list $cx [expr {$cy + $reach}]]]
    }
    return [list [list [expr {$cx - $reach}] $cy] [list [expr {$cx + $reach}] $cy]]
}

# MIM capacitor, bottom plate on metal3 led down to y_bottom, top plate on
# metal4 led up to y_top. Each lead ends on metal2 at (x, y_bottom) and (x, y_top).
proc mim {x0 y0 side y_bottom y_top} {
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    set xc [expr {$x0 + $side / 2.0}]
    rect m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m4 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]

    # Bottom plate lead
    rect m3 [expr {$xc - 0.4}] [expr {$y_bottom - 0.3}] [expr {$xc + 0.4}] $y0
    via2_at $xc $y_bottom

    # Top plate lead, landing on metal3 clear of the plate
    rect m4 [expr {$xc - 0.4}] [expr {$y1 - 0.4}] [expr {$xc + 0.4}] [expr {$y_top + 0.3}]
    via3_at $xc $y_top
    via2_at $xc $y_top
}

# ----------------------------------------------------------------------------
# ch_stage
# ----------------------------------------------------------------------------
load ch_stage

# Substrate tap ring

foreach {x1 y1 x2 y2} [list 0 0 $CELL_W $RING \
                            0 [expr {$CELL_H - $RING}] $CELL_W $CELL_H \
                            0 0 $RING $CELL_H \
                            [expr {$CELL_W - $RING}] 0 $CELL_W $CELL_H] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.165 0.165 [expr {$CELL_W - 0.165}] 0.335 \
                            0.165 [expr {$CELL_H - 0.335}] [expr {$CELL_W - 0.165}] [expr {$CELL_H - 0.165}] \
                            0.165 0.165 0.335 [expr {$CELL_H - 0.165}] \
                            [expr {$CELL_W - 0.335}] 0.165 [expr {$CELL_W - 0.165}] [expr {$CELL_H - 0.165}]] {
    rect li $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.3 0.165 [expr {$CELL_W - 0.3}] 0.335 \
                            0.3 [expr {$CELL_H - 0.335}] [expr {$CELL_W - 0.3}] [expr {$CELL_H - 0.165}] \
                            0.165 0.3 0.335 [expr {$CELL_H - 0.3}] \
                            [expr {$CELL_W - 0.335}] 0.3 [expr {$CELL_W - 0.165}] [expr {$CELL_H - 0.3}]] {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# Supply trunks on metal2, full height, so stacked stages join by abutment
rect m2 [expr {$X_NB - 0.3}] 0 [expr {$X_NB + 0.3}] $CELL_H
rect m2 [expr {$X_VDD - 0.3}] 0 [expr {$X_VDD + 0.3}] $CELL_H

# Tap strip under a VSS bus, joined to the ring
proc vss_bus {y1 y2} {
    rect m1 0 $y1 $::CELL_W $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect psd 0 [expr {$ym - 0.2}] $::CELL_W [expr {$ym + 0.2}]
    rect psc 0.6 [expr {$ym - 0.085}] [expr {$::CELL_W - 0.6}] [expr {$ym + 0.085}]
    rect li 0.52 [expr {$ym - 0.085}] [expr {$::CELL_W - 0.52}] [expr {$ym + 0.085}]
    rect mcon 0.6 [expr {$ym - 0.085}] [expr {$::CELL_W - 0.6}] [expr {$ym + 0.085}]
}

# ----------------------------------------------------------------------------
# Tails, TAIL1 and TAIL2 interdigitated 1:2
# ----------------------------------------------------------------------------
# Each row holds two-finger units in the pattern TAIL2 TAIL1 TAIL2 between
# two dummies, and row pairs face one shared NB bar.
set row_units [expr {($TAIL1_FINGERS + $TAIL2_FINGERS) / 2 / $TAIL_ROWS}]
set tail_gates [list dummy]
set tail_nets [list VSS VSS]
for {set unit 0} {$unit < $row_units} {incr unit} {
    lappend tail_gates NB NB
    lappend tail_nets [expr {$unit % 3 == 1 ? "TAIL1" : "TAIL2"}] VSS
}
lappend tail_gates dummy
lappend tail_nets VSS
set tail_count [llength $tail_gates]
set tail_length [expr {$tail_count * $TAIL_L + ($tail_count + 1) * $SD}]
set tail_x0 [expr {$AXIS - $tail_length / 2.0}]

set pair_pitch [expr {2 * $TAIL_W + 2.05}]
for {set row 0} {$row < $TAIL_ROWS} {incr row} {
    set pair [expr {$row / 2}]
    set y_pair [expr {$Y_TAIL + $pair * $pair_pitch}]
    if {$row % 2 == 0} {
        frame $y_pair 1
    } else {
        frame [expr {$y_pair + 2 * $TAIL_W + 1.05}] -1
    }
    lassign [mos_row $tail_x0 $TAIL_W $TAIL_L nfet $tail_gates $tail_nets {NB top}] centres ends

    # VSS contacts run out to the bus
    foreach x $centres name $tail_nets {
        if {$name eq "VSS"} {rrect m1 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 0}
    }
    if {$row % 2 == 0} {
        vss_bus [y_of -0.8] [y_of -0.2]
    } elseif {$row == $TAIL_ROWS - 1} {
        vss_bus [y_of -0.2] [y_of -0.8]
    }

    row_line $centres $tail_nets TAIL1 0.05 0.35 [expr {$X_TAIL1 - 0.3}] [expr {[mirror $X_TAIL1] + 0.3}]
    row_line $centres $tail_nets TAIL2 0.65 0.95 [expr {$X_TAIL1 - 0.3}] [expr {[mirror $X_TAIL1] + 0.3}]
    foreach x [list $X_TAIL1 [mirror $X_TAIL1]] {via2_at $x [y_of 0.2]}
    foreach x [list $X_TAIL2 [mirror $X_TAIL2]] {via2_at $x [y_of 0.8]}

    # NB bar out to its trunk
    if {$row % 2 == 0} {
        set y_nb [lindex [dict get $ends NB] 2]
        rect m1 [expr {$X_NB - 0.2}] [expr {$y_nb - 0.2}] [expr {[lindex [dict get $ends NB] 0] + 0.4}] [expr {$y_nb + 0.2}]
        via1_at $X_NB $y_nb
    }
}

# ----------------------------------------------------------------------------
# Second pair, two-finger units ABBA repeated
# ----------------------------------------------------------------------------
# A is xm2p (gate GP, drain OUTN), B is xm2n (gate GN, drain OUTP).
set pair_gates [list dummy]
set pair_nets [list TAIL2 TAIL2]
foreach unit [lrepeat [expr {$PAIR_UNITS / 2}] A B B A] {
    set gate [expr {$unit eq "A" ? "GP" : "GN"}]
    set drain [expr {$unit eq "A" ? "OUTN" : "OUTP"}]
    lappend pair_gates $gate $gate
    lappend pair_nets $drain TAIL2
}
lappend pair_gates dummy
lappend pair_nets TAIL2
set count [llength $pair_gates]
set pair_x0 [expr {$AXIS - ($count * $PAIR_L + ($count + 1) * $SD) / 2.0}]

frame $Y_PAIR 1
lassign [mos_row $pair_x0 $PAIR_W $PAIR_L nfet $pair_gates $pair_nets {GP top GN bottom}] centres ends
row_line $centres $pair_nets OUTP 0.15 1.55 [expr {$X_OUTP - 0.4}] [lindex $centres end]
row_line $centres $pair_nets TAIL2 1.85 3.25 [expr {$X_TAIL2 - 0.3}] [expr {[mirror $X_TAIL2] + 0.3}]
row_line $centres $pair_nets OUTN 3.55 4.95 [lindex $centres 0] [expr {[mirror $X_OUTP] + 0.4}]
via2_at $X_OUTP [y_of 0.85]
via2_at [mirror $X_OUTP] [y_of 4.25]
foreach x [list $X_TAIL2 [mirror $X_TAIL2]] {via2_at $x [y_of 2.55]}

# Gate bars out to the G pins, beside the X trunks
lassign [dict get $ends GP] left right y_gp
via1_at [expr {$left + 0.3}] $y_gp
rect m2 [expr {$X_GP - 0.2}] [expr {$y_gp - 0.2}] [expr {$left + 0.43}] [expr {$y_gp + 0.2}]
via2_at $X_GP $y_gp
lassign [dict get $ends GN] left right y_gn
via1_at [expr {$right - 0.3}] $y_gn
rect m2 [expr {$right - 0.43}] [expr {$y_gn - 0.2}] [expr {[mirror $X_GP] + 0.2}] [expr {$y_gn + 0.2}]
via2_at [mirror $X_GP] $y_gn
label_at GP m3 [expr {$X_GP - 0.4}] [expr {$y_gp - 0.3}] [expr {$X_GP + 0.4}] [expr {$y_gp + 0.3}]
label_at GN m3 [expr {[mirror $X_GP] - 0.4}] [expr {$y_gn - 0.3}] [expr {[mirror $X_GP] + 0.4}] [expr {$y_gn + 0.3}]

# ----------------------------------------------------------------------------
# Input pair, ABBA with dummies
# ----------------------------------------------------------------------------
# A is xm1pa and xm1pb (gate INP, drain XN), B is xm1na and xm1nb (gate INN,
# drain XP). The dummies sit on TAIL1.
set in_gates {dummy INP INP INN INN INN INN INP INP dummy}
set in_nets {TAIL1 TAIL1 XN TAIL1 XP TAIL1 XP TAIL1 XN TAIL1 TAIL1}
set count [llength $in_gates]
set in_x0 [expr {$AXIS - ($count * $IN_L + ($count + 1) * $SD) / 2.0}]

frame $Y_IN 1
lassign [mos_row $in_x0 $IN_W $IN_L $IN_GATE $in_gates $in_nets {INP top INN bottom}] centres ends
row_line $centres $in_nets XP 0.15 0.85 [expr {$X_XP - 0.4}] [lindex $centres end]
row_line $centres $in_nets TAIL1 1.15 1.85 [expr {$X_TAIL1 - 0.3}] [expr {[mirror $X_TAIL1] + 0.3}]
row_line $centres $in_nets XN 2.15 2.85 [lindex $centres 0] [expr {[mirror $X_XP] + 0.4}]
via2_at $X_XP [y_of 0.5]
via2_at [mirror $X_XP] [y_of 2.5]
foreach x [list $X_TAIL1 [mirror $X_TAIL1]] {via2_at $x [y_of 1.5]}
set y_tail1_top [y_of 1.85]
set y_tail2_top [expr {$Y_PAIR + 3.25}]

# Gate bars out to the input pins on metal4
lassign [dict get $ends INP] left right y_inp
via1_at [expr {$left + 0.3}] $y_inp
rect m2 [expr {$X_INP - 0.3}] [expr {$y_inp - 0.2}] [expr {$left + 0.43}] [expr {$y_inp + 0.2}]
via2_at $X_INP $y_inp
via3_at $X_INP $y_inp
label_at INP m4 [expr {$X_INP - 0.3}] [expr {$y_inp - 0.3}] [expr {$X_INP + 0.3}] [expr {$y_inp + 0.3}]
lassign [dict get $ends INN] left right y_inn
via1_at [expr {$right - 0.3}] $y_inn
rect m2 [expr {$right - 0.43}] [expr {$y_inn - 0.2}] [expr {[mirror $X_INP] + 0.3}] [expr {$y_inn + 0.2}]
via2_at [mirror $X_INP] $y_inn
via3_at [mirror $X_INP] $y_inn
label_at INN m4 [expr {[mirror $X_INP] - 0.3}] [expr {$y_inn - 0.3}] [expr {[mirror $X_INP] + 0.3}] [expr {$y_inn + 0.3}]

# ----------------------------------------------------------------------------
# Tail trunks
# ----------------------------------------------------------------------------
set half [expr {$TRUNK / 2.0}]
foreach x [list $X_TAIL1 [mirror $X_TAIL1]] {
    rect m3 [expr {$x - $half}] [expr {$Y_TAIL - 0.1}] [expr {$x + $half}] $y_tail1_top
}
foreach x [list $X_TAIL2 [mirror $X_TAIL2]] {
    rect m3 [expr {$x - $half}] [expr {$Y_TAIL + 0.5}] [expr {$x + $half}] $y_tail2_top
}
label_at TAIL1 m3 [expr {$X_TAIL1 - $half}] [expr {$Y_PAIR - 0.4}] [expr {$X_TAIL1 + $half}] [expr {$Y_PAIR + 0.4}]
label_at TAIL2 m3 [expr {$X_TAIL2 - $half}] [expr {$Y_PAIR - 0.4}] [expr {$X_TAIL2 + $half}] [expr {$Y_PAIR + 0.4}]

# ----------------------------------------------------------------------------
# Negative Miller capacitors, side by side on the axis
# ----------------------------------------------------------------------------
# Identical cells: bottom plate (metal3) on the same-phase output, top
# plate (metal4) on the X node, each lead led straight off the plate.
set y_cn_out [expr {$Y_CN - 1.75}]
set y_cn_x [expr {$Y_CN + $CN_SIDE + 1.75}]
foreach {xc out_trunk x_trunk} [list $X_CN $X_OUTP $X_XP [mirror $X_CN] [mirror $X_OUTP] [mirror $X_XP]] {
    mim [expr {$xc - $CN_SIDE / 2.0}] $Y_CN $CN_SIDE $y_cn_out $y_cn_x
    rect m2 [expr {min($xc, $out_trunk) - 0.4}] [expr {$y_cn_out - 0.2}] [expr {max($xc, $out_trunk) + 0.4}] [expr {$y_cn_out + 0.2}]
    rect m2 [expr {min($xc, $x_trunk) - 0.4}] [expr {$y_cn_x - 0.2}] [expr {max($xc, $x_trunk) + 0.4}] [expr {$y_cn_x + 0.2}]
    via2_at $out_trunk $y_cn_out
    via2_at $x_trunk $y_cn_x
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Feedback resistors run across the stage: RFP from XP to OUTN, RFN from
# OUTP to XN.
proc head_to_trunk {head trunk} {
    lassign $head x y
    via1_at $x $y
    rect m2 [expr {min($x, $trunk) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $trunk) + 0.2}] [expr {$y + 0.2}]
    via2_at $trunk $y
}

lassign [poly_res $AXIS $Y_RFP $RF_W $RF_L h] low high
head_to_trunk $low $X_XP
head_to_trunk $high [mirror $X_OUTP]
lassign [poly_res $AXIS $Y_RFN $RF_W $RF_L h] low high
head_to_trunk $low $X_OUTP
head_to_trunk $high [mirror $X_XP]

# Loads hang from the VDD bus
set y_rx [expr {$Y_RTOP - $RX_L / 2.0 - 2.08}]
set y_rl [expr {$Y_RTOP - $RL_L / 2.0 - 2.08}]
set x_tops {}
foreach {x length width y} [list $X_XP $RX_L $RX_W $y_rx $X_OUTP $RL_L $RL_W $y_rl \
                                 [mirror $X_XP] $RX_L $RX_W $y_rx [mirror $X_OUTP] $RL_L $RL_W $y_rl] {
    lassign [poly_res $x $y $width $length v] low high
    head_to_trunk $low $x
    rect m1 [expr {$x - $width / 2.0 + 0.05}] [lindex $high 1] [expr {$x + $width / 2.0 - 0.05}] [expr {$Y_RTOP + 0.3}]
    dict set trunk_tops $x [lindex $low 1]
}
set y_vdd [expr {$Y_RTOP + 0.7}]
rect m1 [expr {$X_INP - 0.5}] [expr {$y_vdd - 0.45}] [expr {$X_VDD + 0.2}] [expr {$y_vdd + 0.45}]
via1_at $X_VDD $y_vdd
label_at VDD m1 [expr {$X_VDD - 1.5}] [expr {$y_vdd - 0.45}] [expr {$X_VDD - 0.5}] [expr {$y_vdd + 0.45}]

# ----------------------------------------------------------------------------
# Output and X trunks
# ----------------------------------------------------------------------------
set y_gn_low [expr {$Y_PAIR - 0.95}]
foreach x [list $X_OUTP [mirror $X_OUTP]] {
    rect m3 [expr {$x - $half}] [expr {$Y_PAIR + 0.4}] [expr {$x + $half}] [expr {[dict get $trunk_tops $x] + 0.2}]
}
foreach x [list $X_XP [mirror $X_XP]] {
    rect m3 [expr {$x - $half}] $y_gn_low [expr {$x + $half}] [expr {[dict get $trunk_tops $x] + 0.2}]
}
set y_out_pin [expr {$Y_RFN + 2.0}]
foreach {x name} [list $X_OUTP OUTP [mirror $X_OUTP] OUTN] {
    via3_at $x $y_out_pin
    label_at $name m4 [expr {$x - 0.25}] [expr {$y_out_pin - 0.25}] [expr {$x + 0.25}] [expr {$y_out_pin + 0.25}]
}
label_at XP m3 [expr {$X_XP - $half}] [expr {$Y_IN + 4.5}] [expr {$X_XP + $half}] [expr {$Y_IN + 5.3}]
label_at XN m3 [expr {[mirror $X_XP] - $half}] [expr {$Y_IN + 4.5}] [expr {[mirror $X_XP] + $half}] [expr {$Y_IN + 5.3}]

# Supply labels
label_at VSS m1 [expr {$AXIS - 1.0}] 0 [expr {$AXIS + 1.0}] $RING
label_at NB m2 [expr {$X_NB - 0.3}] [expr {$Y_TAIL}] [expr {$X_NB + 0.3}] [expr {$Y_TAIL + 1.0}]

# ----------------------------------------------------------------------------
# limiting_amp: two stages stacked, stage 1 below
# ----------------------------------------------------------------------------
load limiting_amp
foreach {name y} [list xstage1 0 xstage2 $CELL_H] {
    box values 0 [fmt $y] 0 [fmt $y]
    getcell ch_stage
    identify $name
}
select clear

# X to G straps on metal3
foreach y0 [list 0 $CELL_H] {
    rect m3 [expr {$X_XP + $half - 0.1}] [expr {$y0 + $y_gp - 0.2}] [expr {$X_GP - 0.3}] [expr {$y0 + $y_gp + 0.2}]
    rect m3 [expr {[mirror $X_GP] + 0.3}] [expr {$y0 + $y_gn - 0.2}] [expr {[mirror $X_XP] - $half + 0.1}] [expr {$y0 + $y_gn + 0.2}]
}

# Interstage nets on metal4, stage 1 outputs up to stage 2 inputs
set y_mid [expr {$CELL_H + $y_inp}]
rect m4 [expr {$X_OUTP - 0.25}] [expr {$y_out_pin - 0.25}] [expr {$X_OUTP + 0.25}] [expr {$y_mid + 0.25}]
rect m4 [expr {$X_INP - 0.25}] [expr {$y_mid - 0.25}] [expr {$X_OUTP + 0.25}] [expr {$y_mid + 0.25}]
set y_mid [expr {$CELL_H + $y_inn}]
rect m4 [expr {[mirror $X_OUTP] - 0.25}] [expr {$y_out_pin - 0.25}] [expr {[mirror $X_OUTP] + 0.25}] [expr {$y_mid + 0.25}]
rect m4 [expr {[mirror $X_OUTP] - 0.25}] [expr {$y_mid - 0.25}] [expr {[mirror $X_INP] + 0.25}] [expr {$y_mid + 0.25}]

# Ports
label_at INP m4 [expr {$X_INP - 0.3}] [expr {$y_inp - 0.3}] [expr {$X_INP + 0.3}] [expr {$y_inp + 0.3}]
label_at INN m4 [expr {[mirror $X_INP] - 0.3}] [expr {$y_inn - 0.3}] [expr {[mirror $X_INP] + 0.3}] [expr {$y_inn + 0.3}]
set y_top_out [expr {$CELL_H + $y_out_pin}]
label_at OUTP m4 [expr {$X_OUTP - 0.25}] [expr {$y_top_out - 0.25}] [expr {$X_OUTP + 0.25}] [expr {$y_top_out + 0.25}]
label_at OUTN m4 [expr {[mirror $X_OUTP] - 0.25}] [expr {$y_top_out - 0.25}] [expr {[mirror $X_OUTP] + 0.25}] [expr {$y_top_out + 0.25}]
label_at VDD m2 [expr {$X_VDD - 0.3}] [expr {$CELL_H - 1.0}] [expr {$X_VDD + 0.3}] [expr {$CELL_H + 1.0}]
label_at NB m2 [expr {$X_NB - 0.3}] [expr {$CELL_H - 1.0}] [expr {$X_NB + 0.3}] [expr {$CELL_H + 1.0}]
label_at VSS m1 [expr {$AXIS - 1.0}] 0 [expr {$AXIS + 1.0}] $RING

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# A second GDS write in one session drops the precision resistor implant
# (RPM, 86/20) from cells already written, so each run writes one cell,
# named by LAYOUT_CELL.
set cell limiting_amp
if {[info exists env(LAYOUT_CELL)]} {set cell $env(LAYOUT_CELL)}
file mkdir $OUT_DIR
load $cell
gds write $OUT_DIR/$cell.gds
quit -noprompt
