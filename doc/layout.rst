=====================
segura-ka core layout
=====================

The core of segura-ka (lna_core) holds the four drawn leaves. Each leaf is
drawn by one Magic Tcl script in layout/, and ``make layout`` writes their
GDS into build/layout. The npn13G2 HBTs, the rppd resistors, the cap_cmim of
both stages and stage two's switch are the kit's KLayout PCells, written one
to a GDS file by layout/pcell.py and read into Magic with ``gds readonly
true``. The MOS devices and cap_cmim of lna_bias and trim_dac are drawn by
Magic's own device generators. The figures below come from ``signoff run``
of each configuration in signoff/ on the extracted layout, on 2026-12-21 for
lna_stage1, lna_bias and trim_dac and on 2026-12-22 for lna_stage2 and
lna_core, unless a section names another run.

1. Floorplan
============

The RF path runs west to east. lna_stage1 sits at the origin with Q1 as a
column of four Nx=5 devices at its east end, and lna_stage2 sits 4 um east of
it, joined on coll by a TopMetal2 strap 4 um long. lna_bias hangs 4 um under
stage two's west end. It is mirrored, so that Q_REP lies about 43 um from
both Q1 and the nearest Q2. trim_dac hangs 4 um under lna_bias with its
output right under the mirror's input. The 4 um channels carry the DC
straps (vbias, vdd, idac, vss and gl). The core measures 184.3 um by
171.5 um.

.. image:: plots/lna_core_layout.png
   :width: 600

The picture is written by ``make layout-plot`` (tools/plot_layout.py) from
the drawn GDS. It names each leaf and carries a 20 um scale bar.

Stage two keeps the first release's row of four Q2 units with Q3 on its east
end, C_CASC and the VDD decoupling above them and C_C at the west end. The
gain-step leg fills the space above C_C. C_STEP stands on C_C with the two
top plates joined on TopMetal1, so that the leg starts at the interstage node
itself. R_STEP (20 um wide) runs along C_STEP's east edge, joined to its
bottom plate by a via stack over the whole head. MSTEP is turned with its
drains facing R_STEP's other head, and its sources go to a tapped bar that
rises to the C_CASC bottom plate. R_DRAIN runs north beside MSTEP from the
drain node to the RDIV2 ground. The gates are joined on poly and reach the gl
pin on the west edge through Metal3. At the east end, C_OUT hangs under the
coll3 pin with its top plate joined to the coll3 run, and its bottom plate
leaves south to the out pin. R_LOAD stands between the coll3 and vdd pins,
where it is parallel to L_D2. Stage two measures 106.0 um by 64.0 um.

The inductors are lumped models outside the core, so the core brings out a
pin at each end of each inductor. The pins are listed in the table below,
in the core's coordinates (um).

.. list-table::
   :header-rows: 1

   * - Inductor
     - Pins
     - Edge and layer
     - Middle of the pair
   * - L_IN
     - feed, base
     - west, TopMetal2
     - (0, 8.6)
   * - L_S1
     - emit, vss (return to Q1's own ground)
     - south of stage one, TopMetal1
     - (68.2, 0)
   * - L_D1
     - coll, vdd1
     - north of stage one, TopMetal2 and TopMetal1
     - (68.7, 43.0)
   * - L_D2
     - coll3, vdd
     - east of stage two, TopMetal1 and TopMetal2
     - (184.3, 17.8)

RFIN (TopMetal1) is on the west edge beside L_IN's pins and RFOUT
(TopMetal2) on the east edge, 10.5 um south of the coll3 pin. IREF and
D4..D0 are on the south edge of trim_dac (Metal2), vbias is a labelled pin
of the core on the vbias strap (Metal4), and vss is labelled at L_S1's
return and on stage two's south rail. GL is on the core's south edge (Metal3), 3.8 um west of
trim_dac. Its route, 0.6 um of Metal3, runs north in the channel west of
trim_dac and lna_bias and up the column between the stages to stage two's
gl pin, about 142 um in all. GL is a static input, so the route carries no
current, and its 19 fF of wiring on the driver's 1 kohm is of no account.

2. Cells
========

Every cell is DRC clean in the kit's KLayout deck and matches its schematic
in LVS. Each has its own configuration of kind analog with one row of the
project's own, run at the three corners of the specification. The table
below gives the outcome. Area is reported only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area (um2)
     - LVS
     - Row, worst of three corners
   * - lna_stage1
     - 74.3 x 43.0
     - 3195
     - 7 devices, 8 ports
     - S11 over 25 to 29 GHz with its inductors and route estimates,
       -10.8 dB at fast (at most -7 dB)
   * - lna_stage2
     - 106.0 x 64.0
     - 6784
     - 17 devices, 7 ports
     - S21 at 27 GHz with L_D2 of 395 pH, 9.1 dB at slow (at least 14 dB,
       missed)
   * - lna_bias
     - 58.0 x 63.3
     - 3673
     - 22 devices, 4 ports
     - mirror ratio into the feed loads, 4.10 at fast (3.8 to 4.2)
   * - trim_dac
     - 41.4 x 36.2
     - 1499
     - 47 devices, 8 ports
     - least step over 30 mismatch samples, 0.86 LSB at slow (at least 0)
   * - lna_core
     - 184.3 x 171.5
     - 31607
     - 93 devices, 18 ports
     - S21 at 27 GHz at code 16, 19.0 dB at slow (at least 18 dB)

Stage two's row misses its limit by design. R_LOAD lowers the stage's gain
by about 8.7 dB (Architecture, section 10.1), and the stage alone gives
9.6 dB at typical, 9.0 dB at slow and 9.9 dB at fast. The row and its limit
are kept as they stand.

signoff/lna.toml gives every leaf and lna_core a layout key. The amplifier
benches (amp, trim, drift, tone, bias_step) include the top level
circuits/lna.spice, whose lna_core is the flat extraction of the drawn core,
and the dac bench instantiates the extracted trim_dac and lna_bias. The
netlists simulated are in build/signoff/lna/netlists after ``make test``.

3. Matching
===========

The DAC's 42 units (6 reference, 5 fixed, 31 binary, each 1 um by 4 um) form
one array of 3 rows by 14 columns inside a full ring of dummy units, all in
one orientation, with the five switches outside the array. Every group's
centroid is at the array's centre except the two odd groups, which share
the two middle places (bit 0 half a column pitch east, the fixed group a
tenth of a pitch west). The PMOS mirror is one row of 20 fingers of
20 um by 1 um, four a device, in the order 1 2 R 3 4 4 3 R 2 1 repeated
mirrored, with a dummy finger at each end. R_REP is ten rppd units in one
row with a dummy at each end, in the same unit and orientation as R_FEED1
and R_FEED2. Q1, Q2 and Q_REP are npn13G2 PCells of one emitter geometry
with their emitter stripes in one direction. The bias cell is mirrored about
a vertical axis, which leaves Q_REP's stripe parallel to those of Q1 and Q2.

4. RF routes
============

Magic extracts capacitance only. Every RF route and return therefore has
an estimate of its series inductance and resistance from its drawn layer,
length and width. The inductance is Grover's formula for a straight bar of
rectangular section, L = (mu0 / 2 pi) l [ln(2 l / (w + t)) + 0.5 +
0.2235 (w + t) / l]. The resistance is the kit's typical sheet resistance
with the current in one skin depth at 27 GHz (about 0.6 um in the top
metals), plus the via cuts in series at their typical resistance
(SG13G2 Process Specification, section 2.14). The routes that lie in series
with an off-core inductor or a pad stand as series elements in
circuits/routes.spice, which circuits/lna.spice includes, so every locked row
of the amplifier includes them. The routes between two devices inside the
core cannot stand outside it and are listed only. The table is written by
tools/gen_routes.py, which holds the drawn geometry.

.. include:: routes.rst

The interstage route is about 0.6 ohm of reactance at 27 GHz against a
stage-two input of about 7.6 - j28 ohm. The step route, from the C_C top
plate through C_STEP to R_STEP's head, adds about 0.3 ohm of reactance and
0.1 ohm to the 27 ohm leg. The collector risers of Q1 and Q3 add about 1
and 3 ohm in series with a collector, which is small against the tanks they
drive.

The capacitance of the RF nets comes from the extraction. The table below
gives it from build/extracted after ``signoff extract`` of each leaf, in fF.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss
     - In all
     - Largest coupling
   * - base (stage one)
     - 15.3
     - 24.4
     - emit 6.9
   * - emit
     - 10.1
     - 24.0
     - coll 6.9
   * - coll (stage one)
     - 11.9
     - 19.2
     - emit 6.9
   * - feed
     - 3.5
     - 5.6
     - rfin 1.7
   * - in (stage two)
     - 5.3
     - 11.2
     - base2 2.4
   * - mid
     - 13.3
     - 18.8
     - casc 2.7
   * - coll3
     - 7.2
     - 12.6
     - mid 2.2
   * - out
     - 3.0
     - 4.8
     - coll3 1.8

5. Current density
==================

Every DC path is drawn for its current at 125 C at the highest code that the
trim uses (5 mA a stage, 1.25 mA a Q1 or Q2 device), against the limits of
the SG13G2 Process Specification, section 2.15 (Metal1 1 mA per um, Metal2
to Metal5 2 mA per um, Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA a cut).
The collector strips of the npn13G2 PCells (Metal1, 0.44 um) are widened
outward into buses and tapped along their length, so no device's current
travels along its own strip to one tap. The layout scripts of lna_stage1 and
lna_stage2 end with a table of every path, its width or cut count and its
limit. R_LOAD carries only the DC drop of L_D2 (about 0.1 mA) and the
gain-step leg carries none. The process table is given for 105 C, and
nothing here checks current density by machine.

6. Records outside CI
=====================

``make crossings`` runs records/crossings.toml, with the same cells and
layout keys as signoff/lna.toml, at three crossings of the specification's
ranges: ff with bcs passives at 125 C and the low supplies (1.425 V and
1.14 V), ss transistors with bcs passives, and ff transistors with wcs
passives (both at 27 C and nominal supplies). The slow corner of the
sign-off (ss with wcs passives, low supplies, -40 C) is already the slow and
cold crossing. Every amplifier row held in both modes, and stage two's own
gain row (14 dB, set for the first release's tank) missed at every crossing,
8.1 to 10.9 dB, as it does at the corners (doc/records/crossings.csv,
verdict OPEN, listed in signoff/pending). The least K was 13.5 in high gain
and 51.7 in low gain (both ff with wcs passives), the greatest S11 -8.7 dB
in high gain (ff with wcs passives) and -10.7 dB in low gain (fast, hot and
low), the greatest noise figure 2.9 dB in high gain and 4.9 dB in low gain
(both fast, hot and low), the step 6.1 to 7.3 dB, the worst trim error
0.22 dB and the greatest VBIAS overshoot 9.7 % (both ff with wcs passives).

``make coupling`` runs records/coupling.toml at typical, slow, fast and at
the fast corner at -40 C, in both modes. In a copy of the top level it
couples each pair of L_D2 with a stage-one spiral alone, with k of 0.0005,
0.001, 0.002, 0.003 and 0.005 of either sign, and each pair of the three
stage-one spirals with 0.01 of either sign, and takes the least K over 0.1
to 100 GHz at the trimmed code and code 31 (doc/records/coupling.csv,
verdict PASS). The threshold of each pair and sign, the k at which the
least K over every corner and both modes reaches 1, is in
doc/records/coupling_thresholds.csv, with the dotted end of each spiral
(its first-named node in circuits/lna.spice: feed for L_IN, emit for L_S1,
coll for L_D1 and coll3 for L_D2). L_IN with L_D2 crosses at -0.0037, at
the fast corner at -40 C in high gain, against about -0.0008 on the first
release. Every other pair with L_D2 holds K above 1 beyond 0.005 at both
signs, and the stage-one pairs keep it above 4.9 at 0.01. A k of 0.01 on a
pair with L_D2 was out of reach on the first release after three damping
attempts (design notes, note 17), and that case stays open in
signoff/pending. The drawn macro (section 7) keeps every pair of its
spirals within 0.115 of the threshold of that pair and sign.

7. Macro
========

layout/lna_macro.tcl places lna_core and the four spirals, each the kit's
inductor2 PCell drawn by KLayout (layout/pcell.py) and read into Magic
without change, and draws their leads and the macro's pins. Each lead
stays on its PCell's pin metal up to the core pin, where one 2 um TopVia2
landing changes layer if the core pin is on the other TopMetal, clear of
the core's own cuts. The same script gives each spiral cell its LA and LB
ports and writes its LEF abstract, and layout/abstract.tcl writes those of
lna_core and lna_macro.

Magic extracts a spiral flat as one net. The macro's own extraction
(layout/extract_macro.tcl) therefore draws the spirals and the core as
black boxes of the pins of their abstracts (layout/black_boxes.py) before
it reads the macro's GDS, and layout/macro_netlist.py turns the result into
the netlist that the sign-off tool simulates, with the spirals' models of
lna/spirals.py and the tool's own extraction of the core. The spirals, their
coupling and the macro's rows are given in the datasheet, section 13.

8. Not extracted or not checked
===============================

Wire resistance and inductance are not extracted (section 4 gives the
estimates). Current density, antennas and density rules are not checked by
machine. The specification's rows are judged with lumped Q = 15 inductors,
and the drawn spirals with expressions and a magnetostatic Neumann sum, not
a field solve.
