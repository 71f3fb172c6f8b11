# ----------------------------------------------------------------------------
# lna_macro.tcl  The drawn core with its four spirals and leads
# ----------------------------------------------------------------------------

# Each spiral is the kit's inductor2 PCell, drawn by KLayout and read without
# change. Its IND marker reaches 30 um beyond the outer turn and ends at the
# pin edge, so a marker is placed with that edge a short lead away from the
# core pins and clear of the core's shapes. Leads stay on the PCell's pin
# metal up to the core pin, where one TopVia2 landing changes layer if the
# core pin is on the other TopMetal. The RFIN and RFOUT pins keep a corridor
# of 8 um between the core's edge and the markers of L_IN and L_D2.

set corridor   8.0
set lead_w     2.0

# ---------------------------------------------------------------- spirals
# name, turns, trace width, spacing and inner diameter (um). The inner
# diameters put the spiral and its leads within 3 % of the top level's
# inductors, with the lead estimate of lna/spirals.py. L_D2 and L_D1 sit
# near the low end of that window, which makes up for part of their
# capacitance on coll3 and coll (design notes, note 30).

set spirals {
    spiral_lin  2  2.0  2.1  44.0
    spiral_ls1  1  2.0  2.1  17.5
    spiral_ld1  1  2.0  2.1  41.4
    spiral_ld2  2  2.0  2.1  40.55
}

# ---------------------------------------------------------------- core pins
# In lna_core's own coordinates, from layout/lna_core.tcl

set core_w       184.3
set core_top     51.765
set s1_top       43.0
set pin_feed     {9.65 12.65}
set pin_base     {4.6 7.6}
set pin_emit     {62.0 66.0}
set pin_vss      {70.3 74.3}
set pin_vdd1     {63.0 67.0}
set pin_coll     {70.3 74.3}
set pin_coll3    {9.295 12.295}
set pin_vdd      {22.765 26.765}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

gds readonly true
gds read lna_core.gds
foreach {name turns width space diameter} $spirals {
    pcell $name inductor2 w=${width}u s=${space}u d=${diameter}u nr_r=$turns
}
load $cell

place_origin lna_core core 0 0

# Middle of a pin's span
proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Half the pitch of a spiral's two pins, as the PCell draws them
proc half_pitch {turns width space} {
    if {$turns > 2} {
        error "leads of spirals with more than two turns are not drawn here"
    }
    return [expr {($width + $space) / 2.0}]
}

# A lead of width lead_w along the centre line given as x y pairs, one
# rectangle for each straight run. Runs overlap by half the width at each
# bend, and the two ends stop exactly at the first and last points.
proc lead {layer points} {
    set half [expr {$::lead_w / 2.0}]
    set last [expr {[llength $points] / 2 - 2}]
    for {set run 0} {$run <= $last} {incr run} {
        lassign [lrange $points [expr {2 * $run}] [expr {2 * $run + 3}]] x0 y0 x1 y1
        set start [expr {$run > 0 ? $half : 0.0}]
        set stop  [expr {$run < $last ? $half : 0.0}]
        if {$x0 == $x1} {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set ya [expr {$y0 - $sign * $start}]
            set yb [expr {$y1 + $sign * $stop}]
            rect $layer [expr {$x0 - $half}] [expr {min($ya, $yb)}] [expr {$x0 + $half}] [expr {max($ya, $yb)}]
        } elseif {$y0 == $y1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set xa [expr {$x0 - $sign * $start}]
            set xb [expr {$x1 + $sign * $stop}]
            rect $layer [expr {min($xa, $xb)}] [expr {$y0 - $half}] [expr {max($xa, $xb)}] [expr {$y0 + $half}]
        } else {
            error "lead run from $x0 $y0 to $x1 $y1 is not Manhattan"
        }
    }
}

# A TopVia2 landing of 2 um by 2 um centred on x y, where a lead changes
# layer. It stays outside the core, clear of the core's own cuts.
proc landing {x y} {
    set x0 [expr {$x - 1.0}]
    set x1 [expr {$x + 1.0}]
    set y0 [expr {$y - 1.0}]
    set y1 [expr {$y + 1.0}]
    rect metal6 $x0 $y0 $x1 $y1
    rect metal7 $x0 $y0 $x1 $y1
    rect via6   $x0 $y0 $x1 $y1
}

foreach {name turns width space diameter} $spirals {
    set half($name) [half_pitch $turns $width $space]
}

# ----------------------------------------------------------------------------
# L_IN, west of stage one
# ----------------------------------------------------------------------------

# Turned a quarter counter-clockwise, so its pins face the core: LA below,
# on base, and LB above, on feed
set x_pin  [expr {-$corridor}]
set y_pin  [expr {([middle $pin_feed] + [middle $pin_base]) / 2.0}]
set y_lin  $y_pin
place_origin spiral_lin lin $x_pin $y_pin 270
set h $half(spiral_lin)
set end [expr {$x_pin + 1.0}]
foreach y [list [expr {$y_pin - $h}] [expr {$y_pin + $h}]] {
    lead metal6 [list $end $y -2.4 $y]
    landing -2.4 $y
    rect metal7 -3.4 [expr {$y - 1.0}] 0.6 [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# L_S1, under stage one
# ----------------------------------------------------------------------------

# Turned half round, so its pins face up: LA east, on vss, and LB west, on
# emit. The marker must clear the DAC's GL strap and the VBIAS column east
# of stage one, so the spiral sits west of its pins and the leads run east
# as a pair 4.1 um apart.
set x_ls1  34.5
set y_pin  -10.6
place_origin spiral_ls1 ls1 $x_ls1 $y_pin 180
set h $half(spiral_ls1)
set top [expr {$y_pin + 1.0}]
set pitch [expr {$lead_w + 2.1}]
set y_west -3.0
set y_east [expr {$y_west - $pitch}]
lead metal7 [list [expr {$x_ls1 - $h}] $top [expr {$x_ls1 - $h}] $y_west [middle $pin_emit] $y_west [middle $pin_emit] -1.4]
lead metal7 [list [expr {$x_ls1 + $h}] $top [expr {$x_ls1 + $h}] $y_east [middle $pin_vss] $y_east [middle $pin_vss] -1.4]
foreach x [list [middle $pin_emit] [middle $pin_vss]] {
    landing $x -1.4
    rect metal6 [expr {$x - 1.0}] -2.4 [expr {$x + 1.0}] 0.6
}

# ----------------------------------------------------------------------------
# L_D1, over stage one
# ----------------------------------------------------------------------------

# Upright, its marker just above stage two's top edge: LA west, on vdd1,
# and LB east, on coll
set x_ld1  [expr {([middle $pin_vdd1] + [middle $pin_coll]) / 2.0}]
set y_pin  [expr {$core_top + 0.735}]
place_origin spiral_ld1 ld1 $x_ld1 $y_pin
set h $half(spiral_ld1)
set bottom [expr {$y_pin - 1.0}]
set y_jog  [expr {$s1_top + 4.0}]
lead metal7 [list [expr {$x_ld1 - $h}] $bottom [expr {$x_ld1 - $h}] $y_jog [middle $pin_vdd1] $y_jog [middle $pin_vdd1] [expr {$s1_top + 1.4}]]
lead metal7 [list [expr {$x_ld1 + $h}] $bottom [expr {$x_ld1 + $h}] $y_jog [middle $pin_coll] $y_jog [middle $pin_coll] [expr {$s1_top - 0.6}]]
landing [middle $pin_vdd1] [expr {$s1_top + 1.4}]
rect metal6 [expr {[middle $pin_vdd1] - 1.0}] [expr {$s1_top - 0.6}] [expr {[middle $pin_vdd1] + 1.0}] [expr {$s1_top + 2.4}]

# ----------------------------------------------------------------------------
# L_D2, east of stage two
# ----------------------------------------------------------------------------

# Turned a quarter clockwise, so its pins face the core: LA above, on vdd,
# and LB below, on coll3. LB lines up with coll3, so that the lead on the
# tank's hot side is the shortest, and the lead to the supply takes the jog.
set x_pin  [expr {$core_w + $corridor}]
set y_pin  [expr {[middle $pin_coll3] + $half(spiral_ld2)}]
place_origin spiral_ld2 ld2 $x_pin $y_pin 90
set h $half(spiral_ld2)
set end    [expr {$x_pin - 1.0}]
set x_jog  [expr {$core_w + 5.5}]
set right  [expr {$core_w - 0.6}]
lead metal6 [list $end [expr {$y_pin + $h}] $x_jog [expr {$y_pin + $h}] $x_jog [middle $pin_vdd] [expr {$core_w + 2.8}] [middle $pin_vdd]]
lead metal6 [list $end [expr {$y_pin - $h}] $right [expr {$y_pin - $h}]]
landing [expr {$core_w + 2.8}] [middle $pin_vdd]
rect metal7 $right [expr {[middle $pin_vdd] - 1.0}] [expr {$core_w + 3.8}] [expr {[middle $pin_vdd] + 1.0}]

# ----------------------------------------------------------------------------
# Pins and net names
# ----------------------------------------------------------------------------

# Ports on slivers of the core's own pins, in the order of the top level
pin rfin   metal6 0.0 14.5 0.6 17.5
pin rfout  metal7 [expr {$core_w - 0.6}] -4.735 $core_w -1.235
set dac_pins {iref 84.1 d0 118.18 d1 114.68 d2 110.68 d3 105.68 d4 98.68}
foreach {name x} $dac_pins {
    pin $name metal2 [expr {$x - 0.5}] -119.735 [expr {$x + 0.5}] -119.135
}
pin gl     metal3 76.9 -119.735 77.5 -119.135
pin vdd1   metal6 [expr {[middle $pin_vdd1] - 1.0}] [expr {$s1_top - 0.6}] [expr {[middle $pin_vdd1] + 1.0}] $s1_top
pin vdd    metal7 [expr {$core_w - 0.6}] [expr {[middle $pin_vdd] - 1.0}] $core_w [expr {[middle $pin_vdd] + 1.0}]
pin vss    metal6 [expr {[middle $pin_vss] - 1.0}] -0.6 [expr {[middle $pin_vss] + 1.0}] 0.0
pin vss    metal1 134.3 -12.235 138.3 -11.635

# Inner nets, named on their leads
foreach {name layer x y} [list \
        feed  metal6 -5.0 [expr {$y_lin + $half(spiral_lin)}] \
        base  metal6 -5.0 [expr {$y_lin - $half(spiral_lin)}] \
        emit  metal7 [middle $pin_emit] -3.0 \
        coll  metal7 [middle $pin_coll] [expr {$s1_top + 2.0}] \
        coll3 metal6 [expr {$core_w + 3.0}] [middle $pin_coll3]] {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
select clear

# ----------------------------------------------------------------------------
# Spiral abstracts
# ----------------------------------------------------------------------------

# Magic sees no port on a KLayout PCell, and extracted flat a spiral is one
# net. Each spiral cell therefore gets its LA and LB ports here, on the
# PCell's pin boxes, for a LEF abstract that the macro's own extraction
# reads in place of the cell. The GDS of a read-only cell is written from
# its source file, so the labels never reach the macro's GDS.
foreach {name turns width space diameter} $spirals {
    set h [half_pitch $turns $width $space]
    set metal [expr {$turns == 1 ? "metal7" : "metal6"}]
    load $name
    foreach {port x} [list LA [expr {-$h}] LB $h] {
        box [um [expr {$x - $width / 2.0}]] [um -1.0] [um [expr {$x + $width / 2.0}]] [um 1.0]
        label $port c $metal
        port make
    }
    lef write $name.lef -pinonly
}
load $cell
