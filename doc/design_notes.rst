=======================
segura-ka design notes
=======================

Each design failure met while building the amplifier is kept here with its
cause and its fix. Figures in notes 1 to 7 are from the schematic, and in
notes 8 to 16 from the extracted layout. The runs named are ``signoff sim``
or ``signoff run`` of a configuration in signoff/ on 2026-12-21, unless a
note names a scratch run (a command bench of its own on the same netlists,
or a copy of an extracted netlist with one element changed).

1. Stage one had a negative input resistance below the band
===========================================================

The first cut had a 150 ohm damper in series with about 100 fF on the
interstage node. In a scratch sweep of the whole amplifier with an ideal
VBIAS source, the magnitude of S11 rose above 1 from 9 to 17 GHz and K
reached -430 at 9.4 GHz at typical. The Miller term through the
collector-base capacitance of Q1, with L_D1 still inductive below its
resonance, gave the base a negative real part, as the architecture review
had found. The damper's capacitor was too small to act below 20 GHz.

The interstage network was tuned again over six cases at once (typical at
27 C, fast at -40 C and 125 C at 43 % of the nominal current, fast at 27 C,
slow at -40 C and 125 C). The damper is now 55 ohm in series with 90 fF, and
L_D1 is 177.5 pH. The least K over codes 0 to 31 is 4.0 or more at every
corner and temperature of the last full run.

2. The input match was too narrow at the fast corner
====================================================

An intermediate tuning met S11 of -13.6 dB at typical but only -5.2 dB at
25 GHz at the fast corner, because the match fell off steeply below the
input resonance and the bcs capacitors moved it up. The multi-corner tuning
of note 1 held the greatest S11 over the corner cases below -11 dB. The last
full run gives -10.7 dB at worst (slow, -40 C).

3. The tone bench read 2.3 dB low
=================================

The first tone runs gave 23.2 dB where S21 at 27 GHz was 25.6 dB. With the
start-up run at long time steps, ngspice took about 8 steps a cycle during
the tone, and the trapezoidal rule at that rate shifts the resonances of the
27 GHz networks by about 5 %. A global step limit of 1 ps gave 25.38 dB but
took 257 s. The bench now places a dummy PWL source with a corner every
1 ps over the tone window only. The breakpoints hold the step below 1 ps
there and the start-up keeps its long steps, so a run takes about 8 s and
reads 25.3 dB (tone bench, typical). A PULSE source with the same period did
not limit the step.

4. The trim ran out of range at the slow corner with HBT mismatch
=================================================================

With I_DAC = (12 + code) x 2.5 uA the top code gives +3.7 dB of current.
The slow corner needs about +2 dB of gain at 27 C, and the area mismatch of
Q1 against Q_REP spreads S21 at code 16 over about +-1 dB across 30 samples.
In the run of the slow corner with mismatch, 6 of 30 samples trimmed to the
top codes and sample 15 clamped at code 31 with 0.53 dB of error. The limit
of 1.0 dB still held on the schematic, with little left for extraction.

The reference is now 6 units and the fixed branch 5 units, so
I_DAC = (5 + code) x IREF/6. Code 16 still gives 70 uA, the top code gives
+4.7 dB and code 0 gives -12.5 dB of current. The same run's worst trim error
fell to 0.24 dB (fast, sample 27), with no clamp. The LSB grew from 3.6 % to
4.8 % of the nominal current, which the search's neighbour step absorbs.

5. A 2 um / 2 um DAC unit ran in weak inversion
===============================================

At 2.5 to 3.3 uA a 2 um / 2 um sg13_lv_nmos unit sits in weak inversion,
where its output resistance is low. In a scratch run of 200 units, an
output at the iout level carried 9 to 20 % more than the diode, depending on
the corner, so the DAC gain also moved with temperature. A 1 um / 4 um unit
of the same area runs in moderate inversion, with a 2 to 6 % offset and a
spread of 1.2 to 1.9 % a unit. The units are now 1 um / 4 um.

6. The replica loop rang when driven alone
==========================================

A 5 uA current step with a 50 ps edge into VBIAS of the bias block alone,
at code 16, overshot by 15 to 16 % at the three corners. The second pole is
set by R_REP and the base capacitance of Q_REP. A 100 fF cap_cmim (CFF)
across the upper half of R_REP adds a zero near the crossover and brings
the overshoot of the block alone to 1 to 2 %. With the whole amplifier on
VBIAS, the bias_step bench gives at most 0.49 % over codes 0, 16 and 31 and
the three corners. CFF was sized for R_REP = 20 kohm, so it must be checked
again after a change of R_FEED1.

7. Operating points of the DAC sweep stalled at 125 C
=====================================================

The npn13G2 model has self-heating on, and the first Newton solve of an
operating point often gives NaN in its thermal limiting function above
about 80 C. ngspice then recovers through gmin stepping, so a loop of 32
operating points took 3.9 s at the fast corner. The DAC deck sweeps a code
voltage in quarter steps instead, with each bit driver moving linearly
between codes, and reads the currents at the whole codes. It prints an Error
line, which voids the run, if any code lies more than 20 % from its ideal
share or the mirror more than 20 % from 1:4.

8. A long collector bus in stage one was series inductance that no run saw
==========================================================================

The first drawing of lna_stage1 had the Q1 row in the middle of the cell and
a 3 um TopMetal2 bus of about 85 um from the collectors, across CDEC1, to
the east edge where stage two begins. Magic extracts capacitance only, so
its inductance (about 65 pH, j11 ohm at 27 GHz, against a stage-two input
of about 7.6 - j28 ohm) stood between the two stages in no simulation, and
it added 24 fF to coll against the 10 fF that the schematic had assumed.
A route that lies between two devices inside the core cannot be given a
series estimate in circuits/lna.spice, only one that lies in series with
an off-core inductor can.

Q1 is now a column of four Nx=5 devices at the east end of the cell. The
farthest collector is 15 um from the east pin, coll carries 19 fF, and the
long runs that remain (the base arm to L_IN and the north strap to L_D1)
are in series with an inductor and stand as estimates in
circuits/routes.spice.

9. The base of Q1 was fed through 3 ohm of thin metal
=====================================================

The same first drawing took the base current along a 1 um Metal2 and Metal3
bus of 63 um, about 60 pH and 3 ohm in series with the base. A scratch noise
run at typical put 1 ohm at the base at 0.095 dB of noise figure and 5 fF
at 0.02 dB. The base now runs on a 3 um TopMetal2 arm with a via tower at
each device, about 0.9 ohm in all, at the cost of about 3 fF on base.

10. The least K fell from 4 to 1.6 on the extracted core
========================================================

The first extracted amplifier met every row at typical, but its least K over
0.1 to 100 GHz fell to 1.46 at -40 C (55 to 65 GHz, codes 16 and 31). Runs
with one leaf at a time on its schematic pointed at lna_stage2, and runs on
copies of its extracted netlist at one capacitor: 2.96 fF from coll3 to mid,
that is from Q3's collector to its emitter, around a common-base stage.
Without it the least K was 5 to 9, with 1.4 fF 3.2 at typical and 2.7 at
the fast corner, and with 2.0 fF 2.6 and 2.0. A bare npn13G2 Nx=10 already
has 1.46 fF between its collector and emitter metal.

The coll3 route had been a Metal2 bar about 1 um from the emitter strip, fed
by five posts. It now leaves the collector upward on the side away from the
emitter, and the Q2 collectors reach Q3's emitter on a Metal3 bar, so coll3
to mid is 1.59 fF and mid to vss fell from 19.5 to 12.4 fF.

11. The interstage damper was reduced
=====================================

The damper (55 ohm in series with 88 fF) adds about as much noise as the
loss of L_IN. With coll3 to mid at 1.4 fF, the damper's capacitor was swept
on copies of the extracted netlist, code 16, with the least K over codes 0,
16 and 31 (fast corner at 27 C; the two sets of results are kept below).

.. list-table::
   :header-rows: 1

   * - CDAMP
     - NF, typical, 27 C
     - S21 at 27 GHz, typical
     - Least K, fast
     - Least K, typical
   * - 88 fF (7.65 um square)
     - 2.84 dB
     - 24.6 dB
     - 2.65
     - 3.16
   * - 54 fF (6 um square)
     - 2.57 dB
     - 25.5 dB
     - 2.65
     - 3.17
   * - 37.5 fF (5 um square)
     - 2.43 dB
     - 26.2 dB
     - 2.58
     - 3.10

A larger damper resistance (80 and 110 ohm) lowered the least K by 0.2 to 0.4
for 0.05 dB of noise figure. CDAMP is now 37.5 fF with the same 55 ohm. The
least K at code 0 near 20 GHz, which the damper is there for, fell from 20 to
10 at the fast corner and stays far above 2. After the input was tuned again
(note 12), the least K over the codes at the fast corner at -40 C is 2.5 (code
8, 17 GHz), which is the closest that the damper's own frequency range comes
to the limit of 2 that was set for it.

12. The networks were tuned again on the extracted core
=======================================================

With the drawn leaves and the route estimates in place, the greatest S11 in
the band rose to -8.1 dB at the fast corner at -40 C, and the stage-one
network had to move. Sweeps of L_IN and L_S1 at the three corners (scratch
command benches on the extracted core, code 16) showed S11 falling as both
fell, the least K at low codes near 17 GHz falling with L_S1, and the gain
peak staying near 27 GHz. L_IN went from 433.5 to 330 pH and L_S1 from
111.7 to 90 pH. The base route adds about 40 pH to L_IN and the emitter
route and return about 5 pH to L_S1.

The current-density rework of stage two (note 13) then added capacitance on
coll3 and mid, and the least K over the codes at the fast corner at -40 C
fell to 1.77 (code 8, 17.1 GHz), below the 2 that was kept for the damper.
A sweep of L_D1 at that corner gave 0.2 at 190 pH, 1.77 at 177.5 pH and 2.75
at 165 pH for code 8, with the gain peak unmoved, so L_D1 is now 165 pH.
L_D2 stays at 555 pH, since the drawn coll3 carries about the capacitance
that the schematic had assumed. G_NOM was renewed from the extracted typical
run each time.

13. Collector currents ran along the PCells' own thin strips
============================================================

The npn13G2 PCell's collector is a Metal1 strip 0.44 um wide, good for
0.44 mA by the SG13G2 Process Specification, section 2.15. In the first
drawings every Q1 and Q2 device was tapped at one end of its strip, and the
whole Q3 current (about 2.8 mA at typical and up to 5 mA at 125 C at the
highest code that the trim uses) entered one riser with two TopVia1 cuts.
The strips are now widened outward, away from the emitter, and tapped along
their length, and every riser has the cuts its current needs. In stage one
this cost 0.24 fF on coll and 0.40 fF on emit. In stage two it raised coll3
to mid from 1.59 to 2.17 fF and coll3 to vss from 2.8 to 4.6 fF, because the
corridor between Q3's collector strip and its tap ring is 1.62 um, and
every conductor that can carry 5 mA there is seen from the emitter. Each
stage's layout script ends with its table of paths and limits.

14. Faults in the layout scripts
================================

The common helper that placed a cell took the last child instance of the
edit cell as the new one, which Magic does not promise, so it renamed the
wrong instance without an error. It now compares the instances before and
after getcell. Reading a GDS file with ``gds read`` also made its top cell
the edit cell, so lna_core placed its leaves into trim_dac until the script
loaded lna_core again. TopVia1 needs 0.42 um of TopMetal1 around it and
TopVia2 a landing of about 2 um, and Magic drew no TopVia2 cut at all in a
1.8 um square, which left vdd of stage two open in the first LVS of the
core. A Metal5 strap drawn against stage one's vss plate left a 0.5 um notch
beside CDEC1's wide plate (rule M5.f), and it now covers the pin's height
only.

15. lna_bias is mirrored in the core
====================================

Once Q1 moved to the east end of stage one, L_S1's pins came to stand where
the bias cell had been placed, at the junction of the two stages. lna_bias
now hangs under stage two's west end, mirrored about a vertical axis, so
that its replica corner faces stage one. Q_REP then lies about 43 um from
Q1 and from the nearest Q2, against about 65 um unmirrored.

16. Any coupling of the output spiral makes the amplifier unstable
==================================================================

``make coupling`` couples each pair of the four inductors alone. Between
the three spirals around stage one a k of 0.01 of either sign keeps the
least K at 1.95 or more, but a k of 0.01 between L_D2 and any of them takes
it below 1 (down to -0.41 at the fast corner at -40 C), and a k of +0.03
between L_IN and L_D1 takes it to 0.29. This is the loop gain that the
review of the layout plan worked out (case L4). The L_D2 pins already sit
at the far east edge of the core, 115 um or more from the other pins, so
the real coupling of the drawn spirals decides it, and that has not been
computed. The case is open in signoff/pending.

17. No damping holds the amplifier stable with 1 % output coupling
==================================================================

Three attempts were run on copies of the top level and of the extracted
core (``make coupling``, bench attempts, doc/records/coupling.csv), each
with a k of 0.01 of either sign between L_D2 and each stage-one spiral. The
least K over the trimmed code and code 31 is given in the table below,
with S21 at 27 GHz at code 16 uncoupled. The shunt resistors are ideal and
stand for rppd resistors that were not drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21, typical
     - Least K, typical
     - Least K, fast, -40 C
   * - None (drawn core)
     - 27.24 dB
     - -0.19
     - -0.41
   * - 1 kohm across L_D2
     - 23.82 dB
     - 0.03
     - -0.19
   * - 500 ohm across L_D2
     - 21.35 dB
     - 0.17
     - -0.09
   * - 400 ohm across L_D1
     - 26.73 dB
     - -0.15
     - -0.39
   * - Interstage damper of 88 fF
     - 25.52 dB
     - -0.05
     - -0.30
   * - Interstage damper of 216 fF
     - 24.40 dB
     - -0.03
     - -0.31

The worst pair is L_IN with L_D2 every time. The output tank's current
induces its voltage in series with the input match, and the loop has the
whole gain of the amplifier, so damping either tank only trades gain for a
little margin, and 6 dB of gain buys less than 0.3 of K. The dip lies at
14 to 36 GHz, around the band and below it, where stage one is most
sensitive (case R1 of the design review). With 1 % coupling the
specification's gain cannot be kept stable by damping, so the case stays
open as out of reach, with -0.09 as the best figure at the fast corner.

The same record couples the pairs with L_D2 by smaller k (bench threshold).
The least K stays above 1 at every corner for a k of 0.0005 of either sign
on every pair (1.43 at the fast corner at -40 C), and for 0.002 on L_S1 or
L_D1 with L_D2 (1.02). For L_IN with L_D2 a k of -0.001 already takes it
to 0.83. The datasheet gives these as the placement rule for the spirals.

18. The output match is narrow
==============================

The curves record (``make curves``) shows S22 of -11.4 dB at 27 GHz at
typical but -2.9 dB at 25 GHz, and -1.6 dB at 25 GHz at the fast corner.
C_OUT in series with the L_D2 tank is a single L-section, tuned for gain
at 27 GHz, and the high tank impedance that gives the gain also narrows
the match. A second section, or a lower tank impedance, would widen it at
the cost of gain and would move every record, so the match is left as it
is. The specification has no row on S22, and the datasheet states it.

19. The compression tones stalled above -26 dBm
===============================================

The first compression record (``make p1db``) paced the tone at 1 ps, as the
tone testbench does, and every run from -24 dBm up stopped with a time step
too small in Q3, whose collector then swings from 0.4 V into saturation and
up to 3.2 V. Paced at 0.25 ps every power converges, and the small-signal
gain reads 27.24 dB, the same as S21 at code 16. The record now uses that
pace.

20. A VBIAS bypass on the wrong node does not move the model
============================================================

Moving the four VBIAS bypass capacitors of lna_bias to the replica's base,
in a copy of the extracted netlists at the fast corner, raised the coupling
that the model's cut drops from -90 dB to -76 dB and left the model's error
at 0.009 dB. The drains of the mirror's PMOS devices and Q_REP still hold
VBIAS near AC ground, and the feed resistors of about 1.9 kohm attenuate
what is left. That slip was therefore not used as the model's fault. A
stage-one collector returned to the 1.5 V rail in the top level is used
instead, and it moves the model's error to 0.63 dB at the fast corner.

21. The interstage damper cost the low-gain noise figure
========================================================

The second release first kept the interstage damper (55 ohm with 37.5 fF)
beside the new gain-step leg. In a copy of the top level on the first
release's extracted core, with the leg and R_LOAD added as kit devices, the
low-gain noise figure reached 5.79 dB at the slow corner at 125 C, where the
step had shrunk to 5.0 dB. In low gain the signal at the interstage node is
smaller by the step, so Q2's own noise and the damper's and the leg's
thermal noise outweigh the source's. A smaller step lowers the noise figure
but falls below the 5 dB of the step row at the same corner, so no leg
alone could meet both rows. The damper was removed. The interstage node is
then less loaded, the leg needs less conductance for the same step, and
Q2's noise is divided by more gain. With R_LOAD in place stage two feeds
back little, and the least K of the extracted core stays above 14 in high
gain without the damper. ``make test`` on the extracted core reads 5.32 dB
at the slow corner at 125 C against the low-gain row of 5.5 dB.

22. The gain step spreads over the corners
==========================================

The plan budgets the step at 6 to 8 dB with a spread of +-1 dB about its
typical value. ``make test`` on the extracted core reads 6.76 dB at
typical and 5.22 to 7.99 dB over the corners and temperatures, so the
spread is -1.5 and +1.2 dB. In a copy of the top level with an ideal 27 ohm
leg and no switch the step still ran from 6.7 dB at the slow corner to
8.2 dB at the fast one, so most of the spread comes from the interstage
impedance of the stages, which the trim code moves too, and not from the
switch. The switch adds about 0.6 dB of fall from -40 to 125 C. A wider
switch narrowed the spread by only 0.3 dB and cost 0.6 dB of low-gain noise
figure at the slow corner at 125 C, so the 48 um switch is kept. The step
row (5 to 9 dB at every corner and temperature) is met, and the datasheet
gives the spread.

23. The input match is centred by the off-core spirals
======================================================

In low gain the leg lowers stage one's voltage gain, so the Miller
capacitance at Q1's base falls and S11 moves. On the extracted core with
the first release's spirals (L_IN 330 pH, L_D1 165 pH, L_S1 90 pH), S11
read about -15 dB in high gain and -8 dB in low gain at typical, and the
step fell to 4.85 dB at the slow corner at 125 C. L_D1 was lowered to
138 pH, which raises the step and moves the high-gain match, L_IN was
raised to 420 pH to centre S11 between the modes, and L_S1 was lowered to
78 pH, which takes 0.13 dB off the low-gain noise figure at the slow corner
at 125 C. R_STEP was shortened from 15.6 ohm to 13.9 ohm to hold the step
above 5 dB there. L_D2 of 395 pH centres S22 in the band. ``make test``
reads a greatest S11 of -8.1 dB in high gain and -10.3 dB in low gain, both
at the fast corner at -40 C.

24. Stage two alone no longer meets its own gain row
====================================================

Stage two's own configuration holds the stage's S21 between 50 ohm ports
at 14 dB, a row set for the first release's 1.4 kohm tank. R_LOAD sets
190 ohm at coll3, which lowers the stage's gain by about 8.7 dB by design,
and ``signoff run signoff/lna_stage2.toml`` reads 9.1 to 9.9 dB over the
corners. The row is kept as it was and listed in signoff/pending, and the
amplifier's own rows on the extracted core hold the gain of the whole
amplifier.

25. Stage one on the 1.5 V rail no longer moves the model enough
================================================================

The circuit fault stage_one_on_vdd, which returns stage one's collector
sense to the 1.5 V rail, moved the model's error to 0.63 dB at the fast
corner on the first release. On the second release it moves it to 0.46 dB,
under the 0.5 dB row, because stage one has no damper and a smaller L_D1
and its gain changes less with Q1's collector voltage. The fault stays in
as a listed miss. The same slip on stage two (L_D2 returned to the 1.2 V
rail) moved the error by only 0.06 dB, because the cascode holds Q2's
collector. The fault gl_on_d4, the core's gl pin wired to the d4 net in the
top level, moves the model's error to 6.8 dB at typical and is caught by
the model's row.

26. The gain peaks below the band
=================================

With R_LOAD the output section is broadband, so the output tank no longer
peaks the gain at 27 GHz, and the high-gain S21 of the extracted core peaks
near 23.5 GHz and falls by about 3.5 dB from 25 to 29 GHz at typical
(``make curves``). The interstage tank sets the peak. In copies of the top
level on the extracted core, L_D1 of 100 pH moved the peak to 26.5 GHz and
cut the tilt to 0.6 dB, but the high-gain S11 rose to -2 dB at the fast
corner at -40 C, because without the damper Q1's input follows the
interstage tuning through its collector-base capacitance. L_D1 of 115 pH
gave -4.3 dB. The match is kept and the tilt is stated in the datasheet.
The band-gain row keeps 5.4 dB of margin at the slow corner at 125 C.

27. The mode settling was read against the segment's own end
=============================================================

The first mode testbench took each segment's settled gain from its own
last 16 cycles and read 0.43 ns of settling at worst with 3 ns segments.
A run with a 16 ns low-gain segment at typical showed a tail: the gain fell
from 14.10 dB 1.5 ns after the edge to 13.94 dB with a time constant of
about 2 ns, so at the end of a 3 ns segment it was still 0.15 dB above the
gain after a power-up in low gain (13.87 dB). A tail slower than the
segment could therefore pass unseen. The testbench now measures the
settling against the steady gain of each mode (a power-up with GL high for
low gain, the segment before the first edge for high gain), and the
segments are 6 ns long, so that the gain must stay in the 0.2 dB band over
the second half of each. ``signoff sim signoff/lna.toml mode`` then reads
1.3 to 2.1 ns over the three corners against the 20 ns row, and tests of
the measurement now include a tail that settles on itself but not on the
steady gain, which must fail. The tail itself leaves the gain 0.06 to
0.11 dB above the steady gain of its mode 6 ns after an edge, which the
datasheet states.

28. Magic's own abstracts of the spirals did not connect
=========================================================

The macro's extraction first read the LEF abstracts of the spirals and the
core with Magic's ``lef read`` before the macro's GDS. Every black-box call
came out with nets of its own (``Xlin lin/LA lin/LB spiral_lin``). Magic
had moved each cell by the ORIGIN of its abstract, and it drew no paint
for the TopMetal2 pins of the one-turn spirals. A first fix set the ORIGIN
to zero in copies of the abstracts, which joined the two-turn spirals but
not the others. layout/black_boxes.py now draws each black box from the
pins of its abstract, as plain Magic paint with a port label, and every
call is joined. A second slip wrote the spirals' abstracts without pins,
because the Makefile's pattern rule for abstracts also matched the spirals
and ran over the ones that the layout script writes with their ports. The
rule now names lna_core and lna_macro alone.

29. The macro was first simulated without its leads and routes
===============================================================

The first run of the macro (``signoff sim signoff/lna_macro.toml high``)
read a least K of -1.66 at 19.4 GHz at the fast corner at -40 C, and S11 of
-3.8 dB. The spiral model then held the spirals alone, so L_S1, drawn at
57.7 pH to leave room for its 35 um lead pair, gave the emitter 20 pH less
than the top level's 78 pH, and stage one fell below the L_D1 resonance
into the unstable region of note 1. With the leads' estimate added, K was
8.5, but S11 was still -5.6 dB there, because the core's own route
estimates of circuits/routes.spice (40.3 pH on the base route, 12.6 pH on
the collector route) stand beside the inductors in the top level and were
missing beside the spirals. Each spiral's element now holds the spiral,
the macro's leads and the core's routes at its pins, and S11 is -10.0 dB
at worst.

30. The spirals' capacitance detuned the output
================================================

The model puts the spiral's capacitance to the substrate at its two ends,
so L_D2 loads coll3 where the lumped inductor does not. The attempts are
given in the table below, from ``signoff run signoff/lna_macro.toml`` or a
scratch run of the same netlist with one lead changed, on the high-gain S22
over the band.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S22, typical
     - S22, slow at 125 C
   * - Fringe on every edge of the trace, L_D2 397 pH, L_D1 136 pH
     - -7.7 dB
     - -6.5 dB
   * - Fringe on the footprint's edges only, L_D2 386 pH
     - -9.5 dB
     - -8.5 dB
   * - L_D2 382 pH and L_D1 134 pH, the low ends of the 3 % window (scratch)
     - not run
     - -8.8 dB
   * - Corridors of 8 um, LB of L_D2 in line with coll3, L_D2 383.5 pH and
       L_D1 134.2 pH
     - -11.2 dB
     - -9.0 dB

The second line is a change of the estimate, not of the design. Turns and
leads 2.1 um apart screen each other's fringe, so the fringe is now taken
along the footprint's outer and inner edges only, which halves it for a
two-turn spiral. The last line meets the row of -9 dB at the slow corner,
with no margin, and is the drawn macro. The low-gain band gain (12.07 dB
at the fast corner at 125 C) and noise figure (5.45 dB at the slow corner
at 125 C) are met with little margin too.

31. The spirals' wrappers were defined twice
=============================================

The sign-off tool refuses an ideal inductor in an extraction, so the
leads' estimate went into the spiral model as its parameters lead and
rlead, in the wrapper of each drawn cell. These wrappers first stood both
in the configuration's SPICE include and in the extracted netlist, and
scratch runs with a changed lead read exactly the old figures. The tool
writes its includes ahead of the netlist, and ngspice keeps the first
definition of a subcircuit. The wrappers are now in the extracted netlist
only, and the include holds the model alone.
