# ----------------------------------------------------------------------------
# lna_core.tcl  The four drawn leaves, placed and strapped
# ----------------------------------------------------------------------------

# The RF path runs west to east through lna_stage1 and lna_stage2, which
# meet on coll across a short TopMetal2 strap. lna_bias hangs under stage
# two at the junction, mirrored so that Q_REP sits between Q1 and Q2, and
# trim_dac hangs under lna_bias. Channels 4 um wide carry the DC straps.

set channel        4.0

# ---------------------------------------------------------------- leaf outlines and pins
# Each in the leaf's own coordinates, as its layout script draws them

set s1_size        {74.3 43.0}
set s1_coll_east   {14.765 17.765}
set s1_vbias       {72.3 74.3}
set s1_vss_east    {0.3 5.5}
set s2_size        {106.0 64.0}
set s2_in          {27.0 31.0}
set s2_vdd_south   {31.0 34.0}
set s2_vbias_south {35.5 37.5}
set s2_out         {7.5 11.0}
set s2_coll3       {21.53 24.53}
set s2_vdd_east    {35.0 39.0}
set s2_gl_west     {32.95 33.35}
set bias_size      {58.0 63.3}
set bias_vdd       {35.2 37.2}
set bias_vbias     {43.0 45.0}
set bias_idac      {26.5 28.5}
set bias_tap_west  {28.0 62.0}
set dac_size       {41.4 36.2}
set dac_iout       {26.5 28.5}
set dac_vss_east   {14.0 24.0}
set dac_pins       {iref 2.3 d4 16.88 d3 23.88 d2 28.88 d1 32.88 d0 36.38}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

gds readonly true
foreach leaf {lna_stage1 lna_stage2 lna_bias trim_dac} {
    gds read $leaf.gds
}
load $cell

# stage one at the origin, stage two level with it on coll
lassign $s1_size s1_w s1_h
place_origin lna_stage1 xs1 0 0
set s2_x  [expr {$s1_w + $channel}]
set s2_y  [expr {[lindex $s1_coll_east 0] - [lindex $s2_in 0]}]
set s2_e  [expr {$s2_x + [lindex $s2_size 0]}]
place_origin lna_stage2 xs2 $s2_x $s2_y

# bias under stage two's west end, mirrored, so a local x maps to bias_e - x
lassign $bias_size bias_w bias_h
set bias_x  $s2_x
set bias_e  [expr {$bias_x + $bias_w}]
set bias_y  [expr {$s2_y - $channel - $bias_h}]
set bias_t  [expr {$bias_y + $bias_h}]
place_origin lna_bias xbias $bias_e $bias_y h
proc bias_x {local} {
    return [expr {$::bias_e - $local}]
}

# DAC under the bias, its output right under the mirror's input
lassign $dac_size dac_w dac_h
set dac_x  [expr {[bias_x [lindex $bias_idac 1]] - [lindex $dac_iout 0]}]
set dac_y  [expr {$bias_y - $channel - $dac_h}]
set dac_t  [expr {$dac_y + $dac_h}]
place_origin trim_dac xdac $dac_x $dac_y

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

# coll, stage one to stage two
rect metal7 $s1_w [lindex $s1_coll_east 0] $s2_x [lindex $s1_coll_east 1]

# Straps in the column between the stages keep 0.5 um off stage one's
# edge but where they meet its pins.
set column  [expr {$s1_w + 0.5}]

# vbias: under stage two, from the bias pin to both stages
set low0  [expr {$s2_y - 2.4}]
set low1  [expr {$s2_y - 0.6}]
set x0    [bias_x [lindex $bias_vbias 1]]
set x1    [bias_x [lindex $bias_vbias 0]]
rect metal4 $x0 $bias_t $x1 $low1
rect metal4 $column $low0 [expr {$s2_x + [lindex $s2_vbias_south 1]}] $low1
set x0 [expr {$s2_x + [lindex $s2_vbias_south 0]}]
set x1 [expr {$s2_x + [lindex $s2_vbias_south 1]}]
stack [expr {$x0 + 0.2}] [expr {$low0 + 0.2}] [expr {$x1 - 0.2}] [expr {$low1 - 0.2}] 3 4
rect metal3 $x0 $low0 $x1 [expr {$s2_y + 0.4}]
rect metal2 $s1_w 0.0 [expr {$column + 1.6}] 1.1
stack $column 0.05 [expr {$column + 1.6}] 1.05 2 4
rect metal4 $column $low0 [expr {$column + 1.6}] 1.1

# vdd: bias pin up through Metal5 to stage two's TopMetal2 pin
set x0 [bias_x [lindex $bias_vdd 1]]
set x1 [bias_x [lindex $bias_vdd 0]]
rect metal4 $x0 $bias_t $x1 [expr {$bias_t + 0.95}]
stack [expr {$x0 + 0.2}] [expr {$bias_t + 0.1}] [expr {$x1 - 0.2}] [expr {$bias_t + 0.85}] 4 5
set x2 [expr {$s2_x + [lindex $s2_vdd_south 0]}]
set x3 [expr {$s2_x + [lindex $s2_vdd_south 1]}]
rect metal5 $x0 [expr {$bias_t + 0.1}] $x3 [expr {$bias_t + 2.9}]
stack $x2 [expr {$bias_t + 0.1}] $x3 [expr {$s2_y - 0.2}] 5 7
rect metal7 $x2 [expr {$bias_t + 0.1}] $x3 [expr {$s2_y + 0.4}]

# vss: stage one's east plate to stage two's west strip
lassign $s1_vss_east y0 y1
rect metal5 $s1_w [expr {$y0 + 1.7}] [expr {$column + 2.0}] $y1
stack [expr {$column + 0.2}] [expr {$y0 + 1.9}] [expr {$column + 1.8}] [expr {$y1 - 0.2}] 1 5
rect metal1 [expr {$column + 0.2}] [expr {$y0 + 1.7}] [expr {$s2_x + 0.6}] $y1
rect metal2 [expr {$column + 0.2}] [expr {$y0 + 1.7}] [expr {$s2_x + 0.6}] $y1

# vss: bias rail up to stage two's south rail
set x0 [expr {$s2_x + 50.0}]
rect metal1 $x0 [expr {$bias_t - 0.8}] [expr {$x0 + 4.0}] [expr {$s2_y + 0.6}]

# vss: trim_dac's east pin to the bias's tap, which the mirror puts east
set x0 [expr {$bias_e + 1.0}]
set x1 [expr {$bias_e + 2.5}]
set y_dac [expr {$dac_y + ([lindex $dac_vss_east 0] + [lindex $dac_vss_east 1]) / 2}]
set y_tap [expr {$bias_y + ([lindex $bias_tap_west 0] + [lindex $bias_tap_west 1]) / 2}]
rect metal2 [expr {$dac_x + $dac_w - 0.5}] [expr {$y_dac - 1.0}] $x1 [expr {$y_dac + 1.0}]
stack [expr {$x0 + 0.1}] [expr {$y_dac - 0.9}] [expr {$x1 - 0.1}] [expr {$y_dac + 0.9}] 1 2
rect metal1 $x0 [expr {$y_dac - 1.0}] $x1 [expr {$y_tap + 0.5}]
rect metal1 [expr {$bias_e - 0.4}] [expr {$y_tap - 0.5}] $x1 [expr {$y_tap + 0.5}]

# idac: DAC output up to the mirror
set x0 [bias_x [lindex $bias_idac 1]]
set x1 [bias_x [lindex $bias_idac 0]]
rect metal4 $x0 [expr {$dac_t - 1.0}] $x1 $bias_y
stack [expr {$x0 + 0.2}] [expr {$dac_t - 0.9}] [expr {$x1 - 0.2}] [expr {$dac_t - 0.1}] 3 4

# gl: from the core's south edge, west of the DAC and the bias, up the
# column to stage two's west pin
set gl_x   [expr {$s2_x - 1.4}]
set gl_top [expr {$s2_y + [lindex $s2_gl_west 1]}]
rect metal3 $gl_x $dac_y [expr {$gl_x + 0.6}] $gl_top
rect metal3 $gl_x [expr {$s2_y + [lindex $s2_gl_west 0]}] [expr {$s2_x + 0.6}] $gl_top

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Each label sits on a sliver of the leaf's own pin metal, drawn again in
# this cell so that the label lands on a shape of the top cell.
pin rfin   metal6 0.0  14.5 0.6  17.5
pin feed   metal7 0.0  9.65 0.6  12.65
pin base   metal7 0.0  4.6  0.6  7.6
pin emit   metal6 62.0 0.0  66.0 0.6
pin vss    metal6 70.3 0.0  74.3 0.6
pin vss    metal1 [expr {$s2_x + 56.0}] $s2_y [expr {$s2_x + 60.0}] [expr {$s2_y + 0.6}]
pin coll   metal7 70.3 [expr {$s1_h - 0.6}] 74.3 $s1_h
pin vdd1   metal6 63.0 [expr {$s1_h - 0.6}] 67.0 $s1_h

foreach {name layer pair} [list rfout metal7 $s2_out coll3 metal6 $s2_coll3 vdd metal7 $s2_vdd_east] {
    lassign $pair y0 y1
    pin $name $layer [expr {$s2_e - 0.6}] [expr {$s2_y + $y0}] $s2_e [expr {$s2_y + $y1}]
}

pin vbias  metal4 $column $low0 [expr {$column + 1.6}] $low1
pin gl     metal3 $gl_x $dac_y [expr {$gl_x + 0.6}] [expr {$dac_y + 0.6}]

foreach {name x0} $dac_pins {
    pin $name metal2 [expr {$dac_x + $x0}] $dac_y [expr {$dac_x + $x0 + 1.0}] [expr {$dac_y + 0.6}]
}
