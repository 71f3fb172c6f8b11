# ----------------------------------------------------------------------------
# lna_stage2.tcl  Cascode stage with R_LOAD and the gain-step leg
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- floorplan

set width   106.0
set height  64.0

# Q2 is a row of four Nx=5 that share their tap ring, and Q3 stands on the
# row's top ring at the east end. Origins are the PCells' own.
set q2x     45.0
set q2y     15.0
set pitch   13.2
set q3x     [expr {$q2x + 30.35}]
set q3y     [expr {$q2y + 6.21}]
set ringx0  [expr {$q2x - 3.15}]
set ringx1  [expr {$q3x + 19.8}]

# ends of the Q3 collector strip
set collx0  [expr {$q3x - 0.925}]
set collx1  [expr {$q3x + 17.575}]

# ---------------------------------------------------------------- kit cells

pcell lna_stage2_q2     npn13G2 Nx=5
pcell lna_stage2_q3     npn13G2 Nx=10
pcell lna_stage2_rload  rppd w=2u l=1.5u b=0
pcell lna_stage2_rstep  rppd w=20u l=0.8u b=0
pcell lna_stage2_rdrain rppd w=0.5u l=29u b=0
pcell lna_stage2_rfeed  rppd w=0.5u l=3.62u b=0
pcell lna_stage2_rdiv2  rppd w=0.5u l=38.65u b=0
pcell lna_stage2_cc     cmim w=27.3u l=27.3u
pcell lna_stage2_ccasc  cmim w=36.5u l=36.5u
pcell lna_stage2_cout   cmim w=7.5u l=7.5u
pcell lna_stage2_cstep  cmim w=17u l=17u
pcell lna_stage2_mstep  nmos w=48u l=0.13u ng=12
pcell lna_stage2_cdec   cmim w=30u l=30u

# RDIV1 is drawn 1.675 um long because 1.674 um puts its heads off the
# 5 nm grid. LVS accepts the 0.06 % difference.
pcell lna_stage2_rdiv1  rppd w=0.5u l=1.675u b=0
load lna_stage2

# ---------------------------------------------------------------- transistors

for {set unit 0} {$unit < 4} {incr unit} {
    place_origin lna_stage2_q2 q2_[expr {$unit + 1}] [expr {$q2x + $unit * $pitch}] $q2y
}
place_origin lna_stage2_q3 q3 $q3x $q3y

# ---------------------------------------------------------------- tap rings

tap $ringx0 [expr {$q2y - 3.13}] $ringx1 [expr {$q2y - 2.63}] ""
tap $ringx0 [expr {$q2y + 3.08}] $ringx1 [expr {$q2y + 3.58}] ""
tap [expr {$q3x - 3.15}] [expr {$q3y + 3.08}] $ringx1 [expr {$q3y + 3.58}] ""
rect metal1 [expr {$q2x - 3.9}] [expr {$q2y - 3.33}] [expr {$ringx1 + 0.75}] [expr {$q2y - 2.43}]
rect metal1 [expr {$q2x - 3.9}] [expr {$q2y + 2.88}] [expr {$ringx1 + 0.75}] [expr {$q2y + 3.78}]
rect metal1 [expr {$q3x - 3.9}] [expr {$q3y + 3.08}] [expr {$ringx1 + 0.75}] [expr {$q3y + 3.78}]

# The Q2 columns carry 2 um of Metal1, as they also return the emitters
set columns {}
for {set column 0} {$column < 5} {incr column} {
    lappend columns [expr {$q2x - 2.9 + $column * $pitch}]
}
foreach center $columns {
    tap [expr {$center - 0.25}] [expr {$q2y - 3.13}] [expr {$center + 0.25}] [expr {$q2y + 3.58}] ""
    rect metal1 [expr {$center - 1.0}] [expr {$q2y - 3.33}] [expr {$center + 1.0}] [expr {$q2y + 3.78}]
}
foreach center [list [expr {$q3x - 2.9}] [expr {$q3x + 19.55}]] {
    tap [expr {$center - 0.25}] [expr {$q3y - 3.13}] [expr {$center + 0.25}] [expr {$q3y + 3.58}] ""
    rect metal1 [expr {$center - 0.45}] [expr {$q3y - 3.33}] [expr {$center + 0.45}] [expr {$q3y + 3.78}]
}

# ---------------------------------------------------------------- Q2 emitters

foreach center $columns index {0 1 2 3 4} {
    set left  [expr {$index == 0 ? $center - 1.0 : $center - 1.975}]
    set right [expr {$index == 4 ? $center + 1.0 : $center + 1.975}]
    rect metal2 $left [expr {$q2y - 0.785}] $right [expr {$q2y + 0.77}]
    rect via1   [expr {$center - 0.7}] [expr {$q2y - 0.735}] [expr {$center + 0.7}] [expr {$q2y + 0.72}]
}

# ---------------------------------------------------------------- base2

# Each base strip drops to a Metal5 bus through two fingers
set busy0 [expr {$q2y - 6.0}]
set busy1 [expr {$q2y - 4.0}]
for {set unit 0} {$unit < 4} {incr unit} {
    set x [expr {$q2x + $unit * $pitch}]
    rect metal2 [expr {$x - 0.925}] [expr {$q2y - 1.25}] [expr {$x + 8.325}] [expr {$q2y - 1.04}]
    rect via1   [expr {$x - 0.875}] [expr {$q2y - 1.25}] [expr {$x + 8.275}] [expr {$q2y - 1.04}]
    foreach offset {1.0 5.2} {
        set finger [expr {$x + $offset}]
        rect metal2 $finger [expr {$q2y - 5.6}] [expr {$finger + 1.2}] [expr {$q2y - 1.04}]
        stack $finger [expr {$q2y - 5.6}] [expr {$finger + 1.2}] [expr {$q2y - 4.2}] 2 5
    }
}
rect metal5 29.5 $busy0 [expr {$q2x + 3 * $pitch + 7.6}] $busy1

# ---------------------------------------------------------------- mid

# Each Q2 collector strip is widened on Metal1 away from its emitter and
# rises at a post in its middle to a Metal3 bar, and three fingers drop
# from the bar onto the Q3 emitter. The bar is widened only where it
# carries the current of the units west of Q3.
set fingers {1.5 8.3 15.1}
set first   [expr {$q3x + [lindex $fingers 0]}]
set last    [expr {$q3x + [lindex $fingers end] + 1.2}]
set postx   2.9
set bary0   [expr {$q2y + 1.6}]
set bary1   [expr {$q2y + 2.5}]
for {set unit 0} {$unit < 4} {incr unit} {
    set x0 [expr {$q2x + $unit * $pitch}]
    set x  [expr {$x0 + $postx}]
    rect metal1 [expr {$x0 - 0.925}] [expr {$q2y + 1.02}] [expr {$x0 + 8.325}] [expr {$q2y + 1.6}]
    rect metal1 $x [expr {$q2y + 1.2}] [expr {$x + 1.6}] [expr {$q2y + 2.2}]
    rect via1   [expr {$x + 0.05}] [expr {$q2y + 1.45}] [expr {$x + 1.55}] [expr {$q2y + 2.15}]
    stack $x [expr {$q2y + 1.4}] [expr {$x + 1.6}] [expr {$q2y + 2.2}] 2 3
}
set post1 [expr {$q2x + $pitch + $postx}]
set post2 [expr {$post1 + $pitch}]
rect metal3 [expr {$q2x + $postx}] $bary0 $last $bary1
rect metal3 $post1 [expr {$q2y + 1.4}] [expr {$first + 1.4}] [expr {$q2y + 2.8}]
rect metal3 $post2 [expr {$q2y + 1.2}] [expr {$first + 1.4}] [expr {$q2y + 3.3}]
rect metal3 $first [expr {$q2y + 1.5}] $last $bary1
foreach offset $fingers span {1.4 1.2 1.2} pad {0.25 0.0 0.0} {
    set finger [expr {$q3x + $offset}]
    rect metal3 $finger $bary0 [expr {$finger + $span}] $q3y
    rect metal3 [expr {$finger - $pad}] [expr {$q3y - 0.78}] [expr {$finger + $span + $pad}] $q3y
    rect via2   [expr {$finger - $pad + 0.05}] [expr {$q3y - 0.735}] \
        [expr {$finger + $span + $pad - 0.05}] [expr {$q3y - 0.05}]
}

# ---------------------------------------------------------------- casc

# The base strip is widened on Metal1 away from the emitter and fed at its
# west end. A Metal2 strap along it would sit 0.25 um from the emitter
# strip and add about 3 fF from casc to mid.
set padx [expr {$q3x - 6.0}]
rect metal1 [expr {$q3x - 0.975}] [expr {$q3y - 2.01}] [expr {$q3x + 17.625}] [expr {$q3y - 1.02}]
rect metal2 $padx [expr {$q3y - 2.6}] [expr {$q3x + 0.65}] [expr {$q3y - 1.6}]
rect via1   [expr {$q3x - 0.9}] [expr {$q3y - 1.96}] [expr {$q3x + 0.6}] [expr {$q3y - 1.65}]
stack $padx [expr {$q3y - 2.2}] [expr {$padx + 2.0}] $q3y 2 6
rect metal6 [expr {$padx - 3.35}] [expr {$q3y - 2.52}] [expr {$padx + 2.32}] [expr {$q3y + 0.32}]

# ---------------------------------------------------------------- coll3

# The collector strip is widened on Metal1 away from the emitter and rises
# at four risers, each centred on a collector contact and taking two and a
# half of the ten, to a TopMetal1 run that carries the whole current east.
# Metal2 and above stay 1.1 um off the emitter strip, because coll3 metal
# near it adds coll3-to-mid capacitance, which costs K directly. Each
# riser's Metal1 is 1.6 um wide up to its first row of cuts.
set risey0 [expr {$q3y + 1.85}]
set risey1 [expr {$q3y + 2.65}]
rect metal1 $collx0 [expr {$q3y + 1.2}] $collx1 [expr {$q3y + 1.65}]
foreach offset {2.375 6.075 11.625 15.325} {
    set x [expr {$collx0 + $offset}]
    rect metal1 [expr {$x - 0.4}] [expr {$q3y + 1.2}] [expr {$x + 1.2}] [expr {$q3y + 2.2}]
    rect metal1 $x [expr {$q3y + 1.2}] [expr {$x + 0.8}] $risey1
    rect via1   [expr {$x + 0.05}] [expr {$risey0 + 0.05}] [expr {$x + 0.75}] [expr {$risey1 - 0.05}]
    stack $x $risey0 [expr {$x + 0.8}] $risey1 2 5
    rect via5   $x $risey0 [expr {$x + 0.8}] $risey1
}
rect metal6 [expr {$collx0 + 2.055}] [expr {$q3y + 1.43}] 96.5 [expr {$q3y + 3.07}]
rect metal6 96.5 [expr {$q3y + 0.32}] $width [expr {$q3y + 3.32}]

# ---------------------------------------------------------------- output capacitor

# The top plate joins the coll3 run at the pin, and the bottom plate leaves
# south to the out pin, 1.64 um clear of the top plate on TopMetal1.
place_origin lna_stage2_cout c_out 97.8 13.3
rect metal6 97.77 20.5 105.33 21.6
rect metal5 98.0 7.5 105.9 13.0
rect via5   98.32 7.82 105.58 10.68
rect metal6 98.0 7.5 $width 11.0
rect metal7 102.0 7.5 $width 11.0
rect via6   102.3 7.5 $width 11.0

# ---------------------------------------------------------------- load resistor

# R_LOAD stands between the coll3 and vdd pins, parallel to L_D2 outside.
# The two TopMetal1 stacks keep 1.68 um apart.
place_origin lna_stage2_rload r_load 103.0 28.0
rect via1   103.07 27.62 104.93 27.82
stack 103.0 24.0 105.0 27.92 2 6
rect via1   103.07 29.68 104.93 29.88
stack 103.0 29.6 105.0 35.5 2 6

# ---------------------------------------------------------------- cascode bias

place_origin lna_stage2_ccasc c_casc 31.75 20.1
place_origin lna_stage2_rdiv2 r_div2 31.8 61.0 90
place_origin lna_stage2_rdiv1 r_div1 72.5 61.0 90

# vss end of RDIV2 onto the bypass bottom plate
rect via1 31.42 60.57 31.62 60.93
stack 31.2 60.3 32.5 61.2 2 5
rect metal5 31.2 57.0 32.5 61.2

# divider tap, down the gap between the two large capacitors to the pad
rect metal1 70.58 60.52 72.37 60.98
rect via1   71.0 60.57 71.8 60.93
rect metal2 69.6 60.3 71.9 61.2
rect metal2 69.6 [expr {$q3y - 0.2}] 70.4 61.2

# vdd end of RDIV1
rect metal1 74.3 60.52 76.5 60.98
rect via1   74.9 60.57 76.4 60.93
stack 74.3 60.2 76.5 61.5 2 6

# ---------------------------------------------------------------- decoupling

place_origin lna_stage2_cdec c_dec 71.4 29.1
rect metal6 72.0 58.0 100.5 63.5
rect via6   75.0 61.5 100.0 63.5
rect metal7 31.0 61.5 102.0 $height
rect metal7 31.0 0.0  34.0  $height

# bottom plate to the Q3 ring
stack 74.0 26.5 84.0 28.6 1 5
rect metal1 74.0 [expr {$q3y + 3.08}] 84.0 28.3

# east vdd pin, its TopVia2 clear of the MIM
rect metal6 100.0 35.0 $width 39.0
rect via6   101.6 35.0 $width 39.0

# ---------------------------------------------------------------- input coupling

place_origin lna_stage2_cc c_c 2.4 5.0

# ---------------------------------------------------------------- gain-step leg

# C_STEP stands on C_C with their top plates joined, and R_STEP runs along
# C_STEP's east edge, so that the leg's hot end is as wide as the
# capacitor. MSTEP is turned so that its drains face R_STEP, and its
# strips run east from y = switchy in steps of 0.51 um, sources even.
set switchy 45.8
place_origin lna_stage2_cstep c_step 2.4 34.1
place_origin lna_stage2_rstep r_step 20.73 53.0 90
place_origin lna_stage2_mstep m_step 23.0 $switchy 90
place_origin lna_stage2_rdrain r_drain 30.1 34.3

# in, C_C top plate to the pin and to C_STEP
rect metal6 0.0 26.0 8.3 32.0
rect via6   0.0 27.0 2.3 31.0
rect metal6 2.82 31.0 19.09 35.0

# step, C_STEP bottom plate onto R_STEP's west head
rect via1   20.35 33.6 20.55 52.9
stack 19.6 33.6 20.65 52.9 2 5

# sw, R_STEP's east head to the drains and down to R_DRAIN
rect metal1 21.81 33.02 22.75 52.98
rect via1   21.86 33.6 22.7 52.9
rect metal2 21.76 33.6 22.75 52.9
for {set strip 1} {$strip < 12} {incr strip 2} {
    set y [expr {$switchy - 0.07 - 0.51 * $strip}]
    rect metal1 22.7 [expr {$y - 0.16}] 23.1 $y
}
rect metal2 21.76 33.6 30.75 34.4
rect via1   30.17 33.92 30.53 34.12

# vss, sources to a tapped bar and up to the C_CASC bottom plate
for {set strip 0} {$strip <= 12} {incr strip 2} {
    set y [expr {$switchy - 0.07 - 0.51 * $strip}]
    rect metal1 26.9 [expr {$y - 0.16}] 27.75 $y
}
rect metal1 27.65 38.2 29.8 46.4
tap 27.75 38.4 28.45 46.2 ""
stack 28.6 38.2 29.8 46.4 1 5
rect metal5 28.6 38.2 31.3 46.4

# vss end of R_DRAIN onto the RDIV2 stack
rect via1   30.17 63.48 30.53 63.68
rect metal2 30.0 60.3 31.3 63.8

# gl, the gates joined on poly east of the device and brought to the pin
rect poly   27.15 38.53 27.45 45.46
rect pc     27.22 38.6 27.38 38.76
rect metal1 26.95 38.4 27.45 38.85
rect via1   27.1 38.525 27.3 38.725
rect metal2 26.95 38.4 27.45 38.85
rect via2   27.1 38.525 27.3 38.725
rect metal3 26.95 32.95 27.45 38.85
rect metal3 0.0 32.95 27.45 33.35

# ---------------------------------------------------------------- feed resistor

place_origin lna_stage2_rfeed r_feed2 36.0 4.9
rect via1   36.07 8.7 36.43 8.9
rect metal2 35.8 8.6 36.7 10.7
stack 35.8 9.55 36.7 10.7 2 5
rect via1   36.07 4.52 36.43 4.72
rect metal2 35.8 3.2 36.7 4.9
rect via2   35.9 3.3 36.6 4.0
rect metal3 35.5 0.0 37.5 4.1

# ---------------------------------------------------------------- ground

rect metal1 0.0 0.0 $width 2.0
rect metal1 0.0 0.0 1.2 20.0
foreach center $columns {
    rect metal1 [expr {$center - 1.0}] 0.0 [expr {$center + 1.0}] [expr {$q2y - 3.0}]
}

# Q2 emitter return, sized for the whole stage current to either pin. The
# rail stays 1.9 um below the C_C bottom plate, as each um closer adds
# base2-to-vss capacitance.
rect metal1 31.0 0.0 [expr {[lindex $columns end] + 1.0}] 3.0
stack 0.0 0.0 [expr {[lindex $columns 2] + 1.0}] 2.5 1 2
stack 0.0 0.0 3.0 20.0 1 2

# C_CASC bottom plate to the Q2 west column
stack 41.1 [expr {$q2y + 3.6}] 43.1 [expr {$q2y + 4.4}] 1 5
rect metal5 41.1 [expr {$q2y + 3.6}] 43.1 20.0

# ---------------------------------------------------------------- pins

pin in     metal7 0.0   27.0  4.0    31.0
pin coll3  metal6 101.6 [expr {$q3y + 0.32}] $width [expr {$q3y + 3.32}]
pin out    metal7 102.0 7.5   $width 11.0
pin vbias  metal3 35.5  0.0   37.5   1.5
pin gl     metal3 0.0   32.95 0.6    33.35
pin vdd    metal7 101.0 35.0  $width 39.0
pin vdd    metal7 31.0  0.0   34.0   3.0
pin vss    metal1 0.0   10.0  1.2    20.0
pin vss    metal1 50.0  0.0   60.0   2.0

# ---------------------------------------------------------------- Current density

# Every DC path at its design current (125 C, highest trim code, 5 mA
# through the stage) against the limits of the SG13G2 Process
# Specification, section 2.15. Metal1 and Metal2 drawn over each other
# share a current by sheet resistance (110 and 88 mohm/sq), and Metal1 is
# listed at its share. The bar contacts of the kit's npn13G2 (1.65 um by
# 0.16 um) are rated by area as ten square contacts. The finger and bar
# currents of mid come from a resistor model of the emitter strip, the
# fingers and the bar. R_LOAD carries only the DC drop of L_D2, and the
# gain-step leg none, as C_STEP blocks it.
#
# Path                              Layer       Width or cuts  Design mA   Limit mA
# Q3 collector contacts             Cont        10 bars        0.50 each   3.0 each
# Q3 collector strip to a riser     Metal1      0.63 um        0.50        0.63
# Q3 riser neck, each of four       Metal1      1.6 um         1.25        1.6
# Q3 riser cuts, each of four       Via1..Via4  4 each         1.25        1.6
#                                   TopVia1     1              1.25        1.4
# coll3 run and pin                 TopMetal1   1.64 um        5.0         24.6
# Q3 emitters to their strip        Via1        8 each         0.50 each   3.2 each
# Q3 emitter strip to a finger      Metal2      1.555 um       1.3         3.1
# first finger                      Via2        8              2.3         3.2
#                                   Metal3      1.4 um         2.3         2.8
# second and third fingers          Via2        6 each         1.6         2.4
#                                   Metal3      1.2 um         1.6         2.4
# bar, third post to first finger   Metal3      2.1 um         3.75        4.2
# bar, second to third post         Metal3      1.4 um         2.5         2.8
# bar, first to second post         Metal3      0.9 um         1.25        1.8
# bar, east of the first finger     Metal3      1.0 um         1.7         2.0
# Q2 post, each of four             Via1, Via2  8 each         1.25        3.2
#                                   Metal1      1.6 um         1.25        1.6
# Q2 collector strip to its post    Metal1      0.58 um        0.50        0.58
# Q2 collector contacts             Cont        5 bars each    0.25 each   3.0 each
# Q2 emitters to their strip        Via1        8 each         0.25 each   3.2 each
# Q2 emitter strip to a column      Metal2      1.555 um       0.63        3.1
# column drop, inner columns        Via1        12             1.25        4.8
# column                            Metal1      2.0 um         1.25        2.0
# rail, west of x = 31              Metal1      2.5 um         2.2 of 5.0  2.5
#                                   Metal2      2.5 um         2.8 of 5.0  5.0
# rail, x = 31 to the first column  Metal1      3.0 um         2.5 of 5.0  3.0
# rail, first to third column       Metal1      3.0 um         2.1 of 4.4  3.0
# rail, east of the third column    Metal1      3.0 um         1.9         3.0
# west strip to the vss pin         Metal1      3.0 um         2.2 of 5.0  3.0
#                                   Metal2      3.0 um         2.8 of 5.0  6.0
# rail and west strip, Metal1 to 2  Via1        947            2.8         378
# divider and base currents         Via1        1 cut          under 0.1   0.4
# R_LOAD heads, each                Via1        5 cuts         0.10        2.0
