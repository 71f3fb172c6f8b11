=======================================================
segura-ka 25 to 29 GHz low-noise amplifier, datasheet
=======================================================

segura-ka is a hard macro for IHP SG13G2: a two-stage low-noise amplifier
for the 25 to 29 GHz receive channels of millimetre-wave backhaul links. In
its high-gain mode it gives at least 17.3 dB of gain over the band at every
corner after trim, a noise figure of 2.37 dB at 27 GHz at typical and an
input match of -8.1 dB or better, from 8.1 mW. A static pin selects a
low-gain mode, which lowers the gain at 27 GHz by 6.8 dB at typical and
raises the input 1 dB compression point from -15.3 to -8.4 dBm, figures
from runs at ngspice's default tolerances, which read the gain high at
large signals, so both points lie at lower input power. The bias
follows a 5-bit trim word that is set once at production test, so that the
gain of each part lands within 1 dB of its nominal value.

Unless a section names another run, every figure comes from ``make test``
(``signoff run signoff/lna.toml``) on 2026-12-22, on the extracted core
with the four inductors and the estimates of the RF routes put back.
Typical is tt, VDD 1.5 V, VDD1 1.2 V and 27 C. Slow is ss with wcs
resistors, capacitors and HBTs, supplies 5 % low and -40 C. Fast is ff with
bcs passives, supplies 5 % high and 125 C. The small-signal rows are also
run at -40, 27 and 125 C at each corner. Figures in low gain are taken at
the code trimmed in high gain.

1. Description
==============

Stage one is an npn13G2 common-emitter stage with inductive emitter
degeneration (L_S1), matched for noise and input together through the
series inductor L_IN. Its bias reaches the base through R_FEED1 at the
pad side of L_IN, behind the input DC block C_IN, so the feed resistor
shunts a 50 ohm node rather than the base. Stage two is an npn13G2 cascode.
A kit rppd resistor R_LOAD of 229 ohm is placed across L_D2 inside the
core, which sets the parallel resistance at coll3 to about 190 ohm (a hand
figure, which includes the 1.0 kohm parallel loss of L_D2 at 27 GHz). L_D2
(shunt) and C_OUT (86 fF, series) form a high-pass L-section that matches
this resistance to the 50 ohm port across the band.

The gain step is a switched shunt leg at the interstage node, ahead of Q2.
It is a cap_cmim C_STEP of 0.44 pF and an rppd R_STEP of 13.9 ohm in
series, with an sg13_lv NMOS switch MSTEP (48 um in 12 fingers, L of
0.13 um) at its cold end, whose source is VSS. GL drives the switch's gate
directly. In high gain the switch is off and its drain capacitance loads
the interstage node, so L_D1 is tuned with the off leg in place. R_DRAIN
(15 kohm rppd) ties the drain to VSS, because behind C_STEP it would
otherwise float at whatever level a power-up left on it.

Both stages take their base voltage from one diode-connected HBT replica
(lna_bias), fed at four times the output of a 5-bit current DAC
(trim_dac) that scales the PTAT reference current at IREF. The DAC output
is (5 + code) x IREF/6, 70 uA at code 16. A PTAT collector current keeps
gm = Ic/VT nearly constant over temperature.

The signal path is shown below. The dotted box is the edge of the drawn
core (lna_core) and each * is a pin of it. The inductors are lumped models
outside the core, as are the pads.

::

                          L_IN                     L_D1                                L_D2
                 feed *---(((((---* base  coll *---(((((---* VDD1            coll3 *---(((((---* VDD
   ...................:...........:............:...................................:.................
   :      C_IN        |           |            |                                   +--R_LOAD-- VDD  :
   RFIN *--||---------+           +--B  Q1  C--+------+--||--+-- B Q2 C - E Q3 C --+---||-----------* RFOUT
   :                  |                 E             | C_C  |              B        C_OUT          :
   :          R_FEED1 |                 |          C_STEP    | R_FEED2   divider and bypass         :
   :                  |                 |          R_STEP    |                                      :
   :                  |                 |   GL *-> MSTEP     |                                      :
   :                  |                 |            VSS     |                                      :
   :                  +-----------------|----- VBIAS *-------+                                      :
   :                                    |            |                                              :
   :                                    |       lna_bias <-- trim_dac <--* IREF, * D4..D0           :
   .....................................:............................................................
                                   emit *---(((((---* VSS
                                             L_S1

2. Pins
=======

The macro's pins are listed in the table below. The pins of the inductors
are placed at the core's edge, next to their spirals.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - RFIN, RFOUT
     - RF
     - 50 ohm ports, 40 fF of pad capacitance each, included in every figure
   * - feed, base
     - RF
     - ends of L_IN (420 pH)
   * - emit
     - RF
     - top of L_S1 (78 pH), which returns to VSS beside Q1
   * - coll
     - RF
     - bottom of L_D1 (138 pH), whose top is VDD1
   * - coll3
     - RF
     - bottom of L_D2 (395 pH), whose top is VDD, with R_LOAD across it inside the core
   * - vbias
     - analog
     - bias line of the replica, brought out for the bias-step testbench, left unconnected in use
   * - IREF
     - input
     - reference current, driven in the amplifier testbenches by a source
       proportional to absolute temperature, 20 uA at 27 C, with 1 Mohm in
       parallel from the pin to VSS (section 3)
   * - D4..D0
     - input
     - trim code, active high, D4 is the MSB, static in operation
   * - GL
     - input
     - low-gain mode, active high, static in operation
   * - VDD1
     - supply
     - 1.2 V, stage one's collector
   * - VDD
     - supply
     - 1.5 V, stage two, bias and DAC
   * - VSS
     - supply
     - ground and substrate

3. Operating conditions
=======================

The macro is specified over the conditions in the table below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Least
     - Nominal
     - Greatest
   * - VDD
     - 1.425 V
     - 1.5 V
     - 1.575 V
   * - VDD1
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - IREF source, proportional to absolute temperature, with 1 Mohm in
       parallel from the pin to VSS
     - 15.5 uA at -40 C
     - 20 uA at 27 C
     - 26.5 uA at 125 C
   * - Code
     - 0
     - set by the trim
     - 31
   * - Inductors
     - Q of 15 at 27 GHz, values of section 2
     -
     -

IREF is given as the amplifier testbenches drive it: the source's current,
part of which flows in the 1 Mohm resistor rather than into the pin. G_NOM,
the trimmed codes and the trim errors of this datasheet hold for that
source. Exactly 20 uA into the pin gives more gain at a given code and may
trim a part to another code.

The code pins and GL are driven at 0 or VDD. GL low selects high gain.
The testbenches drive them through 1 kohm with 100 ps edges.

4. Electrical characteristics
=============================

Every row of the specification and of the project's own is given in the
table below, generated from the run by ``make datasheet``, with the least
and the greatest value over the three corners, the temperatures and the
mismatch samples that the row covers. The typical column is the value at
typical and 27 C, or the median of the typical mismatch samples for a row
judged over samples. All rows are met at the three corners. The project's
own low-gain band row fails at the fast crossing with both rails low (ff
with bcs passives, 125 C, VDD 1.425 V, VDD1 1.14 V), where the least
low-gain S21 over the band is 11.90 dB against 12 dB (``make crossings``
on the extracted core, see below). The
stretch row on drift is missed at the slow corner and gates nothing.

.. include:: characteristics.rst

Further figures of the amp and low testbenches at the trimmed code are
given in the next table, with the corner and temperature of each extreme.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Least
     - Greatest
   * - Supply power, both rails
     - 8.10 mW
     - 5.80 mW (fast, -40 C)
     - 11.99 mW (slow, 125 C)
   * - Q1 collector current
     - 2.66 mA
     - 1.79 mA (fast, -40 C)
     - 4.18 mA (slow, 125 C)
   * - Q2 collector current
     - 2.78 mA
     - 1.88 mA (fast, -40 C)
     - 4.31 mA (slow, 125 C)
   * - S21 over 25 to 29 GHz, least, low gain
     - 12.89 dB
     - 12.12 dB (fast, 125 C)
     - 13.80 dB (slow, -40 C)

The specification bounds supply power at typical only (12 mW). At the slow
corner the trim raises the code to 22 to recover the gain, so the supply
power reaches 11.99 mW at 125 C. In low gain the project's own rows hold
the band gain at 12 dB or more (low_gain_band) and delta below 1
(low_stability_delta) at the three corners.

``make crossings`` on 2026-12-22 (records/crossings.toml,
doc/records/crossings.csv) ran the amplifier's testbenches on the extracted
core at three crossings of the specification's ranges: ff with bcs passives
at 125 C and the low supplies, ss transistors with bcs passives, and ff
transistors with wcs passives, the last two at 27 C and nominal supplies.
All amplifier rows were met in high gain. In low gain the band gain row
fails at the fast crossing with both rails low: the least S21 over the band
is 11.90 dB against 12 dB, at code 12, trimmed in high gain at 27 C and
nominal supplies, and it stands in signoff/pending
(low_gain_band_crossing). The band gain row is met at the other crossings,
and the record's other low-gain rows at all of them. The least K was 13.46,
the greatest S11 -8.67 dB, the worst trim error 0.22 dB and the greatest
VBIAS overshoot 9.7 %, all with ff transistors and wcs passives. The
greatest noise figure was 2.93 dB in high gain and 4.93 dB in low gain (ff,
hot and low), and the step ran from 6.15 to 7.32 dB. Stage two's own gain
row misses there as it does at the corners (section 14).

The plan of the second release (segura-ka architecture, section 10.6) set
the budgets in the next table. Each is given with the figure that was
built and the run that gave it.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Built
     - Run
   * - Parallel resistance at coll3
     - 180 to 200 ohm
     - about 190 ohm
     - hand figure
   * - S21 at 27 GHz, high gain, typical
     - about 18.5 dB
     - 20.62 dB
     - ``make test``
   * - S21 over the band, least over corners
     - at least 13.5 dB
     - 17.36 dB (slow, 125 C)
     - ``make test``
   * - Gain step
     - 6 to 8 dB, within +-1 dB of its typical value
     - 6.76 dB, spread -1.54 and +1.23 dB, missed
     - ``make test``
   * - S22 at typical, -40 to 125 C, both modes
     - at most -10 dB
     - -13.60 dB
     - ``make test``
   * - S22 at slow and fast, both modes
     - recorded
     - -10.06 dB (low gain, fast, -40 C)
     - ``make test``
   * - S11, both modes
     - at most -9 dB at typical, -7 dB at every corner
     - -10.56 dB at typical, -8.11 dB (fast, -40 C)
     - ``make test``
   * - Noise figure at 27 GHz
     - 2.7 dB in high gain at typical, 5.5 dB in low gain
     - 2.37 dB at typical, 5.32 dB in low gain (slow, 125 C)
     - ``make test``
   * - Input 1 dB compression at 27 GHz, typical
     - about -26 dBm in high gain, about -22 dBm in low gain
     - -15.3 dBm and -8.4 dBm, from runs at ngspice's default tolerances,
       which read the gain high at large signals, so both points lie at
       lower input power
     - ``make p1db``
   * - Coupling threshold of each pair with L_D2, both modes
     - not below the first release's 0.0008
     - 0.0037 (L_IN, fast, -40 C)
     - ``make coupling``
   * - Supply power, typical
     - at most 8.5 mW
     - 8.10 mW
     - ``make test``
   * - Drift at the tracked code
     - 0.5 dB at typical, 1.0 dB at slow and fast
     - not built
     -
   * - Computed L and k of the drawn spirals
     - L within 3 %, k at most a third of the threshold
     - not built
     -

The compression record puts the input compression 10.7 dB above its budget
in high gain and 13.6 dB above it in low gain (section 9). It comes from
runs at ngspice's default tolerances, which read the gain high at large
signals, so both margins are smaller than that. The step spreads by -1.54
and +1.23 dB about its typical value, against the budget of +-1 dB, while
its row of 5 to 9 dB is met (section 5). S21 at 27 GHz in high gain is
2.1 dB above its budget, and it peaks near 23.5 GHz and falls by about 3.5 dB
across the band at typical (section 10).

5. Gain step
============

GL high turns MSTEP on, which completes the shunt leg at the interstage
node, and the gain falls by the step. GL leaves the trim code as it is.
S21 at 27 GHz in both modes and the step are given in the table below for
each corner and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Code
     - S21, high gain
     - S21, low gain
     - Step
   * - typical
     - -40 C
     - 16
     - 21.17 dB
     - 14.16 dB
     - 7.00 dB
   * - typical
     - 27 C
     - 16
     - 20.62 dB
     - 13.86 dB
     - 6.76 dB
   * - typical
     - 125 C
     - 16
     - 19.81 dB
     - 13.52 dB
     - 6.29 dB
   * - slow
     - -40 C
     - 22
     - 20.90 dB
     - 14.90 dB
     - 6.00 dB
   * - slow
     - 27 C
     - 22
     - 20.31 dB
     - 14.58 dB
     - 5.73 dB
   * - slow
     - 125 C
     - 22
     - 19.29 dB
     - 14.07 dB
     - 5.22 dB
   * - fast
     - -40 C
     - 12
     - 21.51 dB
     - 13.52 dB
     - 7.99 dB
   * - fast
     - 27 C
     - 12
     - 20.96 dB
     - 13.21 dB
     - 7.75 dB
   * - fast
     - 125 C
     - 12
     - 20.25 dB
     - 12.94 dB
     - 7.30 dB

The step is 6.76 dB at typical and spreads from 5.22 to 7.99 dB over the
corners and temperatures, so the spread about the typical value is -1.54
and +1.23 dB. Most of it comes from the interstage impedance of the
stages, which the trim code moves as well, and not from the switch. In a
copy of the top level with an ideal leg and no switch the step still ran
from 6.7 dB at the slow corner to 8.2 dB at the fast one. The switch adds
about 0.6 dB of fall from -40 to 125 C. A wider switch narrowed the spread
by only 0.3 dB and cost 0.6 dB of low-gain noise figure at the slow corner
at 125 C, so the 48 um switch is kept (design notes, note 22).

The low-gain noise figure is higher, because the leg is a thermal shunt at
the interstage node and the signal there is smaller by the step. It is
4.20 dB at typical and 5.32 dB at the slow corner at 125 C, against the
low-gain row of 5.5 dB. In low gain the Miller capacitance at Q1's base
falls and S11 moves, so L_IN and L_D1 centre the input match between the
two modes (design notes, note 23).

6. Trim
=======

The trim is done once, in high gain (GL low), at 27 C and nominal supplies,
as the production trim procedure describes. It reads S21 at 27 GHz at codes
8 and 24, interpolates in 20 log10(5 + code) for the target G_NOM of
20.624 dB, verifies the code, and tries its neighbour when the error
exceeds 0.15 dB. The codes and errors that the trim testbench found are
given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S21 at 27 GHz at code 16
     - S21 after trim
     - Error
   * - typical
     - 16
     - 20.62 dB
     - 20.62 dB
     - 0.0004 dB
   * - slow
     - 22
     - 18.64 dB
     - 20.55 dB
     - 0.072 dB
   * - fast
     - 12
     - 22.49 dB
     - 20.75 dB
     - 0.121 dB

Over 30 mismatch samples at each corner the worst error is 0.22 dB at
typical, 0.13 dB at slow and 0.26 dB at fast, and no sample clamped. The
model draws 5000 parts at each corner (``make population``, section 11).
Their trimmed codes and their errors are shown below. No part clamped, and
the worst error is 0.32 dB.

.. image:: plots/trim_codes.png
   :width: 560

.. image:: plots/trim_error.png
   :width: 560

7. Stability
============

The least Rollett K from 0.1 to 100 GHz is taken in high gain over codes
0, 8, 24, 31 and the trimmed code. It is 15.31 at typical and 14.27 at the
fast corner at -40 C, both at code 31 and 21.5 GHz. In low gain it is taken
over codes 0, 31 and the trimmed code, and its least is 53.55 (slow, 125 C,
code 31, 54.3 GHz). The greatest magnitude of delta is 0.99894 (fast,
125 C), at 0.1 GHz, where it is about S11 x S22 behind the DC blocks.

The input bias resistor R_FEED1 trades noise against stability. Its sweep
(``make feed-sweep``, doc/feed_sweep.csv) is shown below. It was run on the
schematic of the first release at typical and code 16 and has not been run
again on the second, so its gain and K do not describe this release.
R_FEED1 is unchanged at 2 kohm.

.. image:: plots/feed_sweep.png
   :width: 560

The amplifier is sensitive to magnetic coupling between its output spiral
and the spirals around stage one, because that loop has the whole gain.
``make coupling`` (records/coupling.toml, doc/records/coupling.csv and
doc/records/coupling_thresholds.csv, on 2026-12-22, extracted core) couples
each pair of inductors alone at typical, slow, fast and at the fast corner
at -40 C, in both modes, at the trimmed code and code 31. Each pair with
L_D2 is run at k of 0.0005 to 0.005 of either sign and the pairs around
stage one at 0.01 of either sign. The sign of k refers to the dotted ends,
which are the inductors' first-named nodes in circuits/lna.spice (feed,
emit, coll and coll3). The threshold is the k at which the least K reaches
1, and the results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Pair
     - Threshold, positive k
     - Threshold, negative k
     - Least K at the largest k run
     - Allowed Neumann k of the drawn macro
   * - L_IN with L_D2
     - beyond +0.005
     - -0.0037 (fast, -40 C, high gain)
     - 1.25 at +0.005 (fast, -40 C)
     - -0.00074 to +0.001
   * - L_S1 with L_D2
     - beyond +0.005
     - beyond -0.005
     - 2.41 at -0.005 (fast, -40 C)
     - +-0.001
   * - L_D1 with L_D2
     - beyond +0.005
     - beyond -0.005
     - 3.13 at -0.005 (fast, -40 C)
     - +-0.001
   * - Pairs among L_IN, L_S1 and L_D1
     - beyond +0.01
     - beyond -0.01
     - 11.48 (L_IN with L_D1 at +0.01, fast, -40 C)
     - +-0.002

The thresholds are all set in high gain. In low gain the least K at a k of
-0.005 between L_IN and L_D2 is still 2.65. The threshold of L_IN with L_D2
was -0.0008 on the first release.

The spirals are placed so that the k of each pair from a Neumann sum over
the drawn spirals stays within a fifth of the threshold of that pair and
sign. A fifth rather than a third is taken because the core's ground mesh
can raise the magnitude of k by up to 1.7 times at 27 GHz, which a
magnetostatic sum cannot see. Where K stayed above 1 at the largest k run,
that k stands in for the threshold, which gives the last column of the
table. The drawn macro holds every pair within 0.115 of its threshold
(section 13).

8. Power-up and mode change
===========================

The tone testbench ramps both supplies and IREF from zero in 1 ns and
raises the code pins at 1 ns with 100 ps edges, GL held low. VBIAS settles
within 1 % in 40 ns at typical, 36 ns at slow and 48 ns at fast, without
overshoot (below 0.0001 %). The supplies were ramped together, so the
order of the rails was not simulated.

The replica, its feed resistor and the VBIAS bypass form a local loop. A
5 uA current step into VBIAS with a 50 ps edge overshoots by 1.9 % at
typical and 4.0 % at fast (code 31), and settles within 2 % in 1.4 ns at
typical.

The mode testbench powers the amplifier up in high gain with the tone at
-30 dBm, then drives GL high at 2 ns into the tone and low again 6 ns
later, through 1 kohm with 100 ps edges. The settling time is taken from
each GL edge until the tone gain stays within 0.2 dB of the steady gain of
the new mode. The steady low gain comes from a power-up with GL held high,
and the steady high gain from the segment before the first edge. Each
segment's gain is read over its last 16 cycles. The figures are given in
the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tone gain, high, low, high again
     - Settling to low gain
     - Settling to high gain
   * - typical
     - 16
     - 20.81, 13.96, 20.88 dB
     - 1.57 ns
     - 0.39 ns
   * - slow
     - 22
     - 20.99, 15.00, 21.07 dB
     - 2.06 ns
     - 0.20 ns
   * - fast
     - 12
     - 20.49, 13.02, 20.55 dB
     - 1.31 ns
     - 0.65 ns

After GL rises, the gain falls to within 0.2 dB of the steady low gain in
about 2 ns and then approaches it with a time constant of about 2 ns. Six
nanoseconds after each edge the gain still lies 0.07 to 0.11 dB above the
steady gain of its mode. In a 16 ns segment at typical the low gain settled
at 13.94 dB, 0.06 dB above the gain after a power-up in low gain (design
notes, note 27). This history term is smaller than half a trim step.

The same testbench also powers the amplifier up with GL held high. Its
tone gain then lies within 0.015 dB of the low-gain S21 at each corner
(13.87 against 13.86 dB at typical). After power-up in high gain the tone
gain lies 0.09 to 0.24 dB above S21. The tone testbench runs at ngspice's
default tolerances, as the compression record does, and these read the
gain high at large signals (section 9).

9. Linearity
============

The input 1 dB compression point at 27 GHz was found from transient runs
of the extracted core at typical and code 16 in both modes (``make p1db``
on 2026-12-22, records/compression.toml, doc/records/compression.csv and
doc/records/p1db.csv). One run was made for each available input power,
from -40 to -12 dBm in high gain and to -2 dBm in low gain, each after the
bias had settled, with 4 ns of tone. All runs converged and settled. The
runs use ngspice's default tolerances, whose error in the 27 GHz gain
grows with the signal and reads it high at large signals, so the
compression points lie at lower input power than the table gives. The
results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - High gain
     - Low gain
   * - Small-signal gain, -40 dBm
     - 20.63 dB
     - 13.86 dB
   * - Input 1 dB compression point, default tolerances, read high
     - -15.3 dBm
     - -8.4 dBm
   * - Output power at that point
     - +4.3 dBm
     - +4.5 dBm
   * - Greatest output power run
     - +4.7 dBm
     - +5.1 dBm

.. image:: plots/p1db.png
   :width: 560

The rise of the gain before it compresses in the plot is read high by the
same tolerances, so the record gives no gain expansion. VBIAS shifts by
3.9 mV at -12 dBm in high gain and 8.3 mV at -2 dBm in low gain.

The third-order intercept was found with two tones at 26.9 and 27.1 GHz in
high gain at typical and code 16 (``make iip3`` on 2026-12-22,
records/iip3.toml, doc/records/iip3.csv and doc/records/iip3_tones.csv), at
-42, -39 and -36 dBm of available power per tone. The third-order products
rise at 2.91 dB/dB and each tone at 1.02 dB/dB. The input intercept IIP3 is
-12.1 dBm and the output intercept OIP3 is +8.6 dBm. The intercept was not
run in low gain.

.. image:: plots/iip3.png
   :width: 560

10. Typical curves
==================

The curves below were run in both modes at the code trimmed at 27 C and at
each corner's own supplies and temperature (``make curves`` on 2026-12-22,
records/curves.toml, tables in doc/records/curves*.csv, extracted core).

.. image:: plots/curves_sparameters.png
   :width: 600

With R_LOAD in place the output section is broadband, so the gain is
shaped by the interstage tank. In high gain S21 peaks at 22.8 dB near
23.5 GHz at typical and falls from 22.2 dB at 25 GHz to 18.7 dB at 29 GHz.
The fall across the band is 3.6 dB at slow and 3.2 dB at fast, and 1.3 to
1.9 dB in low gain. In copies of the top level, an L_D1 of 100 pH moved
the peak to 26.5 GHz but raised the high-gain S11 to -2 dB at the fast
corner at -40 C, so the tuning is kept and the tilt is stated here (design
notes, note 26). The band-gain row keeps 5.4 dB of margin at the slow
corner at 125 C.

The greatest S22 over the band is -14.3 dB in high gain and -14.4 dB in low
gain at typical, and -10.9 and -10.5 dB at the fast corner (125 C). The
specification has no row on S22, and the project's own rows hold it at
-10 dB at typical and -9 dB at slow and fast. S12 stays below -55 dB in
high gain and below -60 dB in low gain in the band.

.. image:: plots/curves_noise_figure.png
   :width: 600

Over 25 to 29 GHz the high-gain noise figure stays within 0.12 dB of its
value at 27 GHz at each corner, and its worst is 2.98 dB (fast, 125 C).
The low-gain noise figure rises with frequency, by 0.22 to 0.27 dB from
27 to 29 GHz, and its worst in the band is 5.12 dB (fast, 125 C). The
low-gain row is judged at 27 GHz only.

.. image:: plots/curves_temperature.png
   :width: 600

At a fixed code S21 at 27 GHz falls steadily with temperature, by 1.36 dB
from -40 to 125 C at typical, 1.61 dB at slow and 1.26 dB at fast. The
slow corner misses the stretch row of 1.5 dB.

11. Model
=========

lna/model.py cascades the stage-one and stage-two blocks with scikit-rf.
Both stages are run as extracted leaves in one ngspice run with the bias
cell and the DAC, each RF pin behind its own bias tee and port, at the
corner that signoff gives. The gain-step leg is inside stage two's block,
and the blocks are run again with GL high for the low-gain cascade. The
inductors, the pads and the route estimates are scikit-rf elements, and the
noise waves of each block come from ngspice's noise correlation matrix. The
model testbench compares the cascade with the whole amplifier at code 16,
as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, model
     - S21, transistors
     - Error
     - NF, model
     - NF, transistors
     - Low-gain S21, model
     - Low-gain S21, transistors
   * - typical
     - 20.667 dB
     - 20.624 dB
     - 0.043 dB
     - 2.367 dB
     - 2.367 dB
     - 13.863 dB
     - 13.865 dB
   * - slow
     - 19.029 dB
     - 18.988 dB
     - 0.042 dB
     - 2.149 dB
     - 2.150 dB
     - 12.757 dB
     - 12.758 dB
   * - fast
     - 22.012 dB
     - 21.970 dB
     - 0.042 dB
     - 2.771 dB
     - 2.771 dB
     - 14.914 dB
     - 14.918 dB

All S21 figures are at 27 GHz. The specification allows 0.5 dB on the
high-gain S21. The S parameters that the cut between the stages drops are
-89.6 dB or less, because VBIAS is bypassed. Of the two planted faults
aimed at this row, gl_on_d4 is caught and stage_one_on_vdd is not
(section 14).

The model carries the trimmed-gain population (``make population`` on
2026-12-22, records/population.toml, doc/records/population.csv), in high
gain. At each corner it draws 5000 parts, each with its own HBT areas (the
kit's 10 % sigma for every npn13G2 instance, four instances in Q1 and Q2,
two in Q_REP) and one of 30 DAC transfers from transistor runs with the
kit's mismatch models. Each stage's gain follows its own bias, so the model
takes stage one and stage two from block runs at different codes. The gain
against code comes from block runs at nine codes, interpolated in
ln(5 + code), and against temperature from runs at -40, 27 and 125 C,
interpolated by a parabola. Against transistor runs at two held-back points
(code 10 at 27 C, code 22 at 85 C) the model is within 0.048 dB. The
population's results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Parts
     - 5000
     - 5000
     - 5000
   * - Trimmed codes
     - 10 to 23
     - 14 to 31
     - 7 to 17
   * - Trimmed gain error, mean and sigma
     - 0.000, 0.112 dB
     - 0.006, 0.080 dB
     - -0.001, 0.149 dB
   * - Worst trimmed gain error
     - 0.24 dB
     - 0.18 dB
     - 0.32 dB
   * - Least S21 over the band at -40, 27 and 125 C
     - 17.63 dB
     - 17.24 dB
     - 17.93 dB
   * - Greatest drift, -40 to 125 C
     - 1.40 dB
     - 1.66 dB
     - 1.30 dB
   * - Seed of the HBT draws
     - 874226
     - 251182
     - 550487
   * - Yield on gain_trim, gain_band and gain_drift
     - 100 %
     - 100 %
     - 100 %
   * - Yield on the stretch drift of 1.5 dB
     - 100 %
     - 0 %
     - 100 %

The population leaves out the mismatch of resistors, capacitors and the
stages' other devices, and the error of IREF. The DAC's mismatch is taken
at 27 C and applied at each temperature.

12. Layout
==========

The core measures 184.3 um by 171.5 um (31607 um², reported only), and
stage two 106.0 um by 64.0 um (6784 um²). The leaves, their floorplan and
their checks are described in segura-ka core layout. Each cell is DRC
clean in the kit's deck and matches its schematic in LVS. The picture below
names each leaf and carries a 20 um scale bar.

.. image:: plots/lna_core_layout.png
   :width: 560

The RF routes of the core are listed in the table below with their series
estimates, which stand in circuits/lna.spice beside the inductors.

.. include:: routes.rst

13. Drawn macro
===============

lna_macro is lna_core with its four spirals drawn around it, each the kit's
inductor2 PCell read without change, and joined to the core pins by short
top-metal leads. L_IN lies west of stage one, L_D1 north of it, L_S1 under
it and L_D2 east of stage two. Each spiral's keep-out (the PCell's inductor
marker, 30 um beyond the outer turn) is clear of every other spiral and of
the core's shapes, and no metal loop surrounds a spiral. The macro measures
429.3 um by 277.7 um (119206 um², reported only). The picture below names
each cell and carries a 50 um scale bar.

.. image:: plots/lna_macro_layout.png
   :width: 640

The emitter pins of stage one lie next to the VBIAS column and the DAC's
GL strap, which leave no room for a keep-out right under them. L_S1
therefore sits 30 um west of its pins, and its two leads run east to them
as a pair 4.1 um apart, which adds 22.4 pH. RFIN and RFOUT are reached
through corridors of 8 um between the core's edge and the keep-outs of
L_IN and L_D2. The macro's pins are the core's own pins, and the reference
plane of every figure is there, where the specification's 40 fF pad port
is. The feed lines from the pads are the integrator's.

13.1 Pins and views
-------------------

The macro's pins are listed in the table below, with the layer that each
is drawn on.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - RFIN
     - TopMetal1
     - west edge of the core, in the corridor beside L_IN
   * - RFOUT
     - TopMetal2
     - east edge of the core, in the corridor beside L_D2
   * - IREF, D4..D0
     - Metal2
     - south edge of the core, under the DAC
   * - GL
     - Metal3
     - south edge of the core, west of the DAC
   * - VDD1
     - TopMetal1
     - the lead of L_D1 at the core pin, north of stage one
   * - VDD
     - TopMetal2
     - the lead of L_D2 at the core pin, east of stage two
   * - VSS
     - TopMetal1, Metal1
     - the return lead of L_S1, and stage two's south rail

Magic writes the LEF abstracts of lna_core and lna_macro (``make
abstracts``), each with every pin on its own net's metal and the rest of
each routing layer as an obstruction, and the sign-off tool's lef check
passes on both. The LEF blocks the corridors, so the feed lines of RFIN and
RFOUT are routed by hand.

13.2 Spiral model
-----------------

The kit has no inductor model, so circuits/spiral.spice stands for the
inductor2 PCell with its drawn width, spacing, inner diameter and turns.
Its inductance is the current-sheet expression for an octagonal spiral
(S. S. Mohan et al., "Simple accurate expressions for planar spiral
inductances", IEEE Journal of Solid-State Circuits, 1999) plus the PCell's
own 30 um lead pair. Its series resistance is TopMetal2 with the current in
one skin depth at 27 GHz, but never less than the value for a Q of 15, so
that no figure rests on a better spiral than the specification assumes.
Its capacitance to the substrate is the kit's TopMetal2 area capacitance
over the trace and its fringe capacitance along the edges of the footprint,
half at each end. Edges that face a neighbouring turn or lead 2.1 um away
are screened by it and are left out, which is an estimate.

lna/spirals.py reads the drawn spirals from the built GDS and writes, at
build time, build/circuits/spirals.spice and build/circuits/coupling.spice.
The leads that the macro draws outside each PCell are estimated as straight
bars with their mutual inductance, and the core's own route estimates at
the same pins (circuits/routes.spice) are put in series, as in the top
level. The table below gives each spiral as drawn, from ``make test`` on
2026-12-22. L is from the model and the lead estimate (model), and the
error is against the inductor of circuits/lna.spice, which must be within
3 %. R and C are the model's at 27 GHz, without the leads.

.. list-table::
   :header-rows: 1

   * - Spiral
     - Turns, width, spacing, inner diameter (um)
     - Outer diameter, keep-out (um)
     - L of the spiral, of the macro's leads (pH)
     - L between the core pins, error
     - R, Q at 27 GHz
     - C to substrate, each end
   * - L_IN
     - 2, 2, 2.1, 44
     - 56.2, 116.2
     - 411.3, 2.8
     - 414.1 pH, -1.4 %
     - 4.65 ohm, 15
     - 7.4 fF
   * - L_S1
     - 1, 2, 2.1, 17.5
     - 21.5, 81.5
     - 56.3, 22.4
     - 78.8 pH, +1.0 %
     - 0.95 ohm, 10
     - 3.4 fF
   * - L_D1
     - 1, 2, 2.1, 41.4
     - 45.4, 105.4
     - 129.6, 4.6
     - 134.2 pH, -2.7 %
     - 1.56 ohm, 14
     - 6.1 fF
   * - L_D2
     - 2, 2, 2.1, 40.55
     - 52.75, 112.75
     - 375.2, 8.3
     - 383.5 pH, -2.9 %
     - 4.24 ohm, 15
     - 6.9 fF

The capacitance of the spirals detunes the nodes that the lumped design
tunes. L_D2 and L_D1 are therefore drawn near the low end of the 3 %
window, which re-centres the output and interstage networks (design notes,
note 30). L_S1 and L_D1 are small single turns whose skin resistance
exceeds the floor, so their Q is 10 and 14, below the specification's 15.

13.3 Coupling
-------------

Each spiral's path runs from its core pin through its lead, the PCell's
lead, the turns and the underpass, and back out, and is closed by a
straight strip across its two core pins, because a magnetostatic current
must be closed and an open port of 7 to 23 um can change k by 65 to 155 %
or flip its sign. The mutual inductance of each pair is a Neumann sum over
1 um pieces of the closed centre lines (the method of H. M. Greenhouse,
"Design of planar rectangular microelectronic inductors", IEEE Transactions
on Parts, Hybrids, and Packaging, 1974). The sign of k follows each
spiral's LA pin, the first node of its black box in the macro's netlist,
with every rotation and mirror of the drawn cell applied. The table below
gives k in the convention of the coupling record (section 7) against its
threshold, from the same run.

.. list-table::
   :header-rows: 1

   * - Pair
     - M (fH)
     - k
     - Threshold at that sign
     - Share of the threshold
   * - L_IN with L_S1
     - -224.8
     - -0.00115
     - -0.01
     - 0.115
   * - L_IN with L_D1
     - -192.7
     - -0.00074
     - -0.01
     - 0.074
   * - L_IN with L_D2
     - -58.8
     - -0.00014
     - -0.0037
     - 0.038
   * - L_S1 with L_D1
     - -66.9
     - -0.00060
     - -0.01
     - 0.060
   * - L_S1 with L_D2
     - -29.0
     - -0.00016
     - -0.005
     - 0.032
   * - L_D1 with L_D2
     - -92.6
     - -0.00039
     - -0.005
     - 0.078

Every k is negative, and the largest share is 0.115, within the fifth that
the placement rule allows. With the ground mesh's factor of 1.7 the largest
share would be 0.20. With a spiral's body and pins placed, the sign of k
is set by which of its pins each lead reaches, and crossing the leads of
L_IN would move its pair with L_D2 to the easier positive threshold. The
pair sits at 0.038 of the harder one, so the leads are drawn straight.

13.4 Characteristics of the macro
---------------------------------

signoff/lna_macro.toml judges the macro on its own rows, at the three
corners and at -40, 27 and 125 C, in both modes. The core is the sign-off
tool's extraction, the spirals are the model of section 13.2 with the
coupling of section 13.3, and the code is trimmed in high gain at 27 C, as
in production. The limits are the specification's, and those of the core's
own S22 rows. The table below gives the results from ``make test`` on
2026-12-22 (extracted core, spirals from the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, 27 C
     - Worst
     - Limit
   * - S21 over 25 to 29 GHz, least, high gain
     - 18.48 dB
     - 17.25 dB (slow, 125 C)
     - at least 12 dB
   * - S11 over 25 to 29 GHz, greatest, high gain
     - -10.73 dB
     - -10.02 dB (slow, -40 C)
     - at most -7 dB
   * - S22 over 25 to 29 GHz, greatest, high gain
     - -11.15 dB
     - -10.67 dB (typical, 125 C), -9.00 dB (slow, 125 C)
     - at most -10 dB at typical, -9 dB at slow and fast
   * - Noise figure at 27 GHz, high gain
     - 2.52 dB
     - 3.48 dB (slow, 125 C)
     - at most 5.0 dB
   * - Least K, 0.1 to 100 GHz, high gain
     - 10.44
     - 8.22 (fast, -40 C)
     - above 1
   * - S21 over 25 to 29 GHz, least, low gain
     - 12.69 dB
     - 12.07 dB (fast, 125 C)
     - at least 12 dB
   * - S11 over 25 to 29 GHz, greatest, low gain
     - -12.30 dB
     - -9.35 dB (fast, -40 C)
     - at most -7 dB
   * - S22 over 25 to 29 GHz, greatest, low gain
     - -11.44 dB
     - -10.92 dB (typical, 125 C), -9.10 dB (slow, 125 C)
     - at most -10 dB at typical, -9 dB at slow and fast
   * - Noise figure at 27 GHz, low gain
     - 4.40 dB
     - 5.45 dB (slow, 125 C)
     - at most 5.5 dB
   * - Least K, 0.1 to 100 GHz, low gain
     - 57.4
     - 45.1 (fast, -40 C)
     - above 1

Every row is met, but three with little margin: S22 at the slow corner at
125 C in high gain (-9.00 dB against -9 dB), the low-gain band gain at the
fast corner at 125 C (12.07 dB against 12 dB) and the low-gain noise
figure at the slow corner at 125 C (5.45 dB against 5.5 dB). The trimmed
code is 17 at typical, one above the core's 16, because the drawn spirals
give about 0.4 dB less S21 at 27 GHz at a given code (20.53 dB at code 17
and 20.87 dB at code 18, against the core's G_NOM of 20.624 dB at code 16).

13.5 Extraction and checks
--------------------------

Magic extracts a spiral flat as one net, which shorts its two ports. The
macro's own extraction (``make extract``) therefore draws each spiral and
the core as black boxes of the pins of their LEF abstracts, extracts the
top level with the leads' wiring capacitance, and adds the spiral models
and the sign-off tool's own extraction of the core. The sign-off tool's
pex check matches this netlist with the schematic (circuits/lna_macro.sch),
drawn spiral parameters included. Its LVS check extracts the macro with the
kit's KLayout deck, which knows the inductor2 device, and matches it with
the schematic. The macro is DRC clean in the kit's deck. ``signoff run
signoff/lna_macro.toml`` ends in SIGNOFF PASS.

14. Not checked and open
========================

The following were not checked, or were checked by estimate only.

* The inductance and resistance of the routes are not extracted. They are
  estimated from the drawn length and width (section 12).
* ngspice has no periodic noise analysis. The noise figure comes from
  .noise at the operating point.
* The specification's rows are judged with lumped Q = 15 inductors outside
  the core, without their own capacitance or substrate loss. The drawn
  macro (section 13) is judged with the spirals' expressions and a
  magnetostatic Neumann sum, not a field solve, so the eddy currents of the
  core's ground mesh and the substrate loss are left out, the first allowed
  for by the factor of five on k.
* The feed lines from the pads to RFIN and RFOUT, and the supply
  decoupling at VDD1 and VDD, are the integrator's and are not simulated.
* The R_FEED1 sweep was run on the first release's schematic, before the
  layout, and not again (section 7).
* Compression and the intercept were run at typical only, and the
  intercept in high gain only. The compression runs use ngspice's default
  tolerances, which read the gain high at large signals, so the
  compression points lie at lower input power than section 9 gives.
* The step and the other low-gain figures were run at the corners and
  temperatures, not over mismatch samples, and the population covers high
  gain only.
* The pads are 40 fF capacitors without ESD devices.

In ``make test``, ``signoff run signoff/lna.toml`` ends in SIGNOFF OPEN,
not PASS, and so does ``signoff run signoff/lna_stage2.toml``. Each failure
of the two runs is on the pending list (signoff/pending), and the other
configurations, signoff/lna_macro.toml among them, end in SIGNOFF PASS. The
open items are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Stretch drift row
     - 1.61 dB at the slow corner against the stretch limit of 1.5 dB. The
       binding limit of 3.0 dB is met.
   * - Fault stage_one_on_vdd
     - Listed miss (table below). Stage one's gain now changes less with
       Q1's collector voltage, so the fault no longer moves the model's
       error beyond the 0.5 dB row (design notes, note 25).
   * - Stage two's own gain row
     - Stage two alone gives 9.05 to 9.89 dB over the corners, and 8.1 to
       10.9 dB at the crossings, against its row of 14 dB. The row was set
       for the first release's output tank, and R_LOAD lowers the stage's
       gain by design (design notes, note 24).
   * - Coupling of the spirals
     - A k of 0.01 on a pair with L_D2, the first release's target, stays
       out of reach. The drawn macro instead keeps every Neumann k within
       0.115 of its measured threshold (section 13.3).
   * - Low-gain band at the fast crossing with both rails low
     - 11.90 dB against the project's own row of 12 dB (ff with bcs
       passives, 125 C, VDD 1.425 V, VDD1 1.14 V, code 12, ``make
       crossings`` on the extracted core). The specification's gain row,
       held in high gain, is met there (section 4).
   * - Field solve of the drawn spirals
     - Not built (segura-ka architecture, section 10.7).
   * - Temperature-tracking code
     - Not built (segura-ka architecture, section 10.5).

The planted faults of signoff/lna.toml and their outcome are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure
   * - rfout_across_input
     - the RFOUT route of lna_core drawn back across stage one, beside the
       base arm
     - stability_k
     - least K -0.27 (fast, -40 C)
   * - gl_on_d4
     - the core's gl pin wired to the d4 net in the top level
     - model_agreement
     - 6.80 dB at typical, 7.09 dB at fast
   * - bit4_unit_on_bit3
     - one unit of the DAC's bit 4 wired to bit 3
     - dac_monotonic
     - least step -1.05 LSB (slow, sample 18)
   * - stage_one_on_vdd
     - stage one's collector sense returned to the 1.5 V rail
     - not caught, listed miss
     - model error 0.46 dB (fast)
