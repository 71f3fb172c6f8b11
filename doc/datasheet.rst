=======================================================
segura-ka 25 to 29 GHz low-noise amplifier, datasheet
=======================================================

segura-ka is a hard macro for IHP SG13G2: a two-stage low-noise amplifier
for the 25 to 29 GHz receive channels of millimetre-wave backhaul links. It
gives at least 22 dB of gain over the band at every corner after trim, a
noise figure of 2.6 dB at 27 GHz at typical, and an input match better than
-12 dB, from 8.1 mW. Its bias follows a 5-bit trim word that is set once
at production test, so that the gain of every part lands within 1 dB of
its nominal value.

Unless a section names another run, every figure comes from ``make test``
(``signoff run signoff/lna.toml``) on 2026-12-22, on the extracted core
with the four inductors and the estimates of the RF routes put back.
Typical is tt, VDD 1.5 V, VDD1 1.2 V and 27 C. Slow is ss with wcs
resistors, capacitors and HBTs, supplies 5 % low and -40 C. Fast is ff with
bcs passives, supplies 5 % high and 125 C. The small-signal rows are also
run at -40, 27 and 125 C at each corner.

1. Description
==============

Stage one is an npn13G2 common-emitter stage with inductive emitter
degeneration (L_S1), matched for noise and input together through the
series inductor L_IN. Its bias reaches the base through R_FEED1 at the
pad side of L_IN, behind the input DC block C_IN, so the feed resistor
shunts a 50 ohm node rather than the base. Stage two is an npn13G2 cascode
with a series RC damper at its input, and its tank L_D2 drives RFOUT
through the series capacitor C_OUT. Both stages take their base voltage
from one diode-connected HBT replica (lna_bias), fed at four times the
output of a 5-bit current DAC (trim_dac) that scales the PTAT reference
current at IREF. A PTAT collector current keeps gm = Ic/VT nearly constant
over temperature.

The signal path is shown below. The dotted box is the edge of the drawn
core (lna_core) and each * is a pin of it. The inductors are lumped models
outside the core, as are the pads.

::

                    L_IN                   L_D1                         L_D2
                 feed *--(((((--* base   coll *--(((((--* VDD1    coll3 *--(((((--* VDD
   ...................:...........:............:.........................:...............
   :          C_IN    |           |            |                         |     C_OUT     :
   RFIN *--||---------+           +--B  Q1  C--+--||--+-- B Q2 C - E Q3 C --+-----||-----* RFOUT
   :                  |                 E   damper    |         B                        :
   :          R_FEED1 |                 |             R_FEED2   divider and bypass       :
   :                  +-----------------|---- VBIAS *-+                                  :
   :                                    |       |                                        :
   :                                    |   lna_bias <-- trim_dac <--* IREF, * D4..D0    :
   .....................................:.................................................
                                   emit *--(((((--* VSS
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
     - ends of L_IN (330 pH)
   * - emit
     - RF
     - top of L_S1 (90 pH), which returns to VSS beside Q1
   * - coll
     - RF
     - bottom of L_D1 (165 pH), whose top is VDD1
   * - coll3
     - RF
     - bottom of L_D2 (555 pH), whose top is VDD
   * - vbias
     - analog
     - bias line of the replica, brought out for the bias-step testbench, left unconnected in use
   * - IREF
     - input
     - reference current, 20 uA at 27 C into the pin, proportional to absolute temperature
   * - D4..D0
     - input
     - trim code, active high, D4 is the MSB, static in operation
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
   * - IREF, proportional to absolute temperature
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

The code pins are driven at 0 or VDD. They were simulated through 1 kohm
with 100 ps edges.

4. Electrical characteristics
=============================

Every row of the specification and of the project's own is given in the
table below, generated from the run by ``make datasheet``, with the least
and the greatest value over the three corners, the temperatures and the
mismatch samples that the row covers. The typical column is the value at
typical and 27 C, or the median of the typical mismatch samples for a row
judged over samples.

.. include:: characteristics.rst

Further figures of the amp testbench at the trimmed code, and two from the
records, are given in the next table with the corner and temperature of
each extreme.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Least
     - Greatest
   * - Supply power, both rails
     - 8.07 mW
     - 6.40 mW (fast, -40 C)
     - 12.38 mW (slow, 125 C)
   * - Q1 collector current
     - 2.63 mA
     - 1.97 mA (fast, -40 C)
     - 4.30 mA (slow, 125 C)
   * - Q2 collector current
     - 2.83 mA
     - 2.14 mA (fast, -40 C)
     - 4.55 mA (slow, 125 C)
   * - Noise figure at 27 GHz, 290 K source
     - 2.58 dB
     - 1.92 dB (fast, -40 C)
     - 3.52 dB (slow, 125 C)
   * - S22 over 25 to 29 GHz, greatest (curves record)
     - -2.9 dB
     -
     - -1.6 dB (fast, 125 C)
   * - Input 1 dB compression at 27 GHz (compression record)
     - -29.0 dBm
     -
     -

The specification bounds supply power at typical only (12 mW). At the slow
corner the trim raises the code to 23 to recover the gain, so the supply
power reaches 12.4 mW at 125 C.

5. Trim
=======

The trim is done once, at 27 C and nominal supplies, as the production
trim procedure describes. It reads S21 at 27 GHz at codes 8 and 24,
interpolates in 20 log10(5 + code) for the target G_NOM of 27.237 dB,
verifies the code, and tries its neighbour when the error exceeds 0.15 dB.
The codes and errors that the trim testbench found are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S21 at 27 GHz at code 16
     - S21 after trim
     - Error
   * - typical
     - 16
     - 27.24 dB
     - 27.24 dB
     - 0.0001 dB
   * - slow
     - 23
     - 25.04 dB
     - 27.24 dB
     - 0.001 dB
   * - fast
     - 14
     - 28.25 dB
     - 27.36 dB
     - 0.12 dB

Over 30 mismatch samples at each corner the worst error is 0.21 dB at
typical and 0.24 dB at fast. The model draws 5000 parts at each corner
(``make population``, section 10). Their trimmed codes and their errors
are shown below. No part clamped, and the worst error is 0.32 dB.

.. image:: plots/trim_codes.png
   :width: 560

.. image:: plots/trim_error.png
   :width: 560

6. Stability
============

The least Rollett K from 0.1 to 100 GHz is taken over codes 0, 8, 24, 31
and the trimmed code. It is 2.71 at typical (code 31, 54 GHz) and 2.01 at
the fast corner at -40 C (code 31, 59 GHz). The greatest magnitude of delta
is 0.9989, at 0.1 GHz, where it is about S11 x S22 behind the DC blocks.

The input bias resistor R_FEED1 trades noise against stability. Its sweep
(``make feed-sweep``, on the schematic at typical, code 16) is shown below.

.. image:: plots/feed_sweep.png
   :width: 560

The amplifier is sensitive to magnetic coupling between its output spiral
and the spirals around stage one, because that loop has the whole gain.
``make coupling`` couples each pair of inductors alone at typical and at
the fast corner at -40 C. The spirals must be placed so that the coupling
stays within the limits of the table below, at which the least K stays
above 1 at both corners.

.. list-table::
   :header-rows: 1

   * - Pair
     - Greatest abs(k)
     - Least K at that k
   * - L_D2 with L_IN
     - 0.0005
     - 1.43 (fast, -40 C)
   * - L_D2 with L_S1 or L_D1
     - 0.002
     - 1.02 (fast, -40 C)
   * - Pairs among L_IN, L_S1 and L_D1
     - 0.01
     - 1.95 (fast, -40 C)

A k of 0.01 between L_D2 and any stage-one spiral makes the amplifier
potentially unstable (least K -0.41), and no damping of the loads holds
it, as the design notes record.

7. Power-up
===========

The tone testbench ramps both supplies and IREF from zero in 1 ns and
raises the code pins at 1 ns with 100 ps edges. VBIAS settles within 1 %
in 40 ns at typical, 37 ns at slow and 45 ns at fast, without overshoot
(below 0.0001 %). The supplies were ramped together, so the order of the
rails was not simulated. The replica, its feed resistor and the VBIAS
bypass form a local loop. A 5 uA current step into VBIAS with a 50 ps edge overshoots by 1.9 %
at typical and 4.0 % at fast (code 31), and settles within 2 % in 1.4 ns
at typical.

8. Linearity
============

The input 1 dB compression point at 27 GHz was found from transient runs
of the extracted core at typical and code 16 (``make p1db``,
records/compression.toml, doc/records/p1db.csv), one run for each
available input power from -40 to -10 dBm in 2 dB steps, each after the
bias had settled. The gain is 27.24 dB at -40 dBm, rises by 0.07 dB up to
-32 dBm and then falls. The input 1 dB compression point is -29.0 dBm and
the output power there is -2.7 dBm into 50 ohm. The output saturates at
about +1.2 dBm from -20 dBm of input up.

.. image:: plots/p1db.png
   :width: 560

At -24 and -22 dBm the output still moved by 0.06 to 0.07 dB between the
last two 16-cycle windows, so those two points are marked as not settled,
while VBIAS shifts by up to 9.5 mV at -10 dBm. Note that the tone
testbench of the function rows runs at -30 dBm, 1.0 dB below the
compression point, so its gain (26.74 dB at typical) is 0.5 dB below the
small-signal S21.

9. Typical curves
=================

The curves below were run at the code trimmed at 27 C and at each corner's
own supplies and temperature (``make curves``, records/curves.toml, tables
in doc/records/curves_*.csv).

.. image:: plots/curves_sparameters.png
   :width: 600

The output match is narrow. S22 is -11.4 dB at 27 GHz at typical but
-2.9 dB at 25 GHz, and at the fast corner it reaches -1.6 dB at 25 GHz and
-5.5 dB at 27 GHz. The specification has no row on S22, and a following
stage must tolerate this match. S12 stays below -48 dB in the band.

.. image:: plots/curves_noise_figure.png
   :width: 600

Over 25 to 29 GHz the noise figure stays within 0.08 dB of its value at
27 GHz at every corner, and its worst is 3.15 dB (fast, 125 C).

.. image:: plots/curves_temperature.png
   :width: 600

At a fixed code S21 at 27 GHz falls steadily with temperature, by 1.10 dB
from -40 to 125 C at typical, 1.82 dB at slow and 0.74 dB at fast.

10. Model
=========

lna/model.py cascades the stage-one and stage-two blocks with scikit-rf.
Both stages are run as extracted leaves in one ngspice run with the bias
cell and the DAC, each RF pin behind its own bias tee and port, at the
corner that signoff gives. The inductors, the pads and the route estimates
are scikit-rf elements, and the noise waves of each block come from
ngspice's noise correlation matrix. The model bench compares the cascade
with the whole amplifier at code 16, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 27 GHz, model
     - S21 at 27 GHz, transistors
     - Error
     - NF, model
     - NF, transistors
   * - typical
     - 27.230 dB
     - 27.237 dB
     - 0.007 dB
     - 2.579 dB
     - 2.578 dB
   * - slow
     - 25.387 dB
     - 25.392 dB
     - 0.006 dB
     - 2.357 dB
     - 2.356 dB
   * - fast
     - 28.072 dB
     - 28.081 dB
     - 0.009 dB
     - 3.000 dB
     - 2.999 dB

The specification allows 0.5 dB. The S parameters that the cut between
the stages drops are -90 dB or less, because VBIAS is bypassed.

The model carries the trimmed-gain population (``make population``,
records/population.toml, doc/records/population.csv). At each corner it
draws 5000 parts, each with its own HBT areas (the kit's 10 % sigma for
every npn13G2 instance, four instances in Q1 and Q2, two in Q_REP) and one
of 30 DAC transfers from transistor runs with the kit's mismatch models.
Each stage's gain follows its own bias, so the model takes stage one and
stage two from block runs at different codes. The gain against code comes
from block runs at nine codes, interpolated in ln(5 + code), and against
temperature from runs at -40, 27 and 125 C, interpolated by a parabola.
Against transistor runs at two held-back points (code 10 at 27 C, code 22
at 85 C) the model is within 0.010 dB. The population's results are given
in the table below.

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
     - 15 to 31
     - 9 to 20
   * - Trimmed gain error, mean and sigma
     - 0.001, 0.117 dB
     - 0.002, 0.078 dB
     - 0.004, 0.142 dB
   * - Worst trimmed gain error
     - 0.24 dB
     - 0.26 dB
     - 0.32 dB
   * - Least S21 over the band at -40, 27 and 125 C
     - 24.01 dB
     - 22.10 dB
     - 24.49 dB
   * - Greatest drift, -40 to 125 C
     - 1.15 dB
     - 1.90 dB
     - 0.78 dB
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
at 27 C and applied at every temperature.

11. Layout
==========

The core measures 182.3 um by 171.5 um (31264 um², reported only). Its
leaves, their floorplan and their checks are described in the layout
document. Every cell passes DRC with the kit's deck and LVS.

.. image:: plots/lna_core_layout.png
   :width: 560

The RF routes of the core are listed in the table below with their series
estimates, which stand in circuits/lna.spice beside the inductors.

.. include:: routes.rst

12. Not checked
===============

The following were not checked, or were checked by estimate only.

* The inductance and resistance of the routes are not extracted. They are
  estimated from the drawn length and width (section 11).
* ngspice has no periodic noise analysis. The noise figure comes from
  .noise at the operating point.
* The inductors are lumped Q = 15 models outside the core, without their
  own capacitance or substrate loss, and their coupling is covered by the
  coupling record only.
* The R_FEED1 sweep was run on the schematic, before the layout.
* The pads are 40 fF capacitors without ESD devices.
