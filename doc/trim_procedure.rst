=====================================
segura-ka production trim procedure
=====================================

The gain of segura-ka follows its bias current, which the trim word D4..D0
sets to (5 + code) x IREF/6 at the DAC output and four times that in the
replica. Process, the HBT area mismatch of Q1, Q2 and Q_REP, self-heating
and the drop in L_S1 move the gain of a part by up to about 2 dB either
way at a fixed code, and the trim takes all of them out at once. Each part
is trimmed once, in high gain and at 27 C, by measuring S21 at 27 GHz at
two codes, interpolating for the code that gives the nominal gain, and
verifying it. The low-gain mode is not trimmed, and its gain follows the
high-gain trim by the step that the datasheet gives. The procedure is the
one that lna/trim.py runs in the project's testbenches, so its simulated
errors below apply on the test floor with the tester's own error added.

1. Test conditions
==================

The part is measured under the conditions in the table below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Temperature
     - 27 C
   * - VDD (stage two, bias, DAC)
     - 1.5 V
   * - VDD1 (stage one)
     - 1.2 V
   * - IREF
     - a source proportional to absolute temperature, 20 uA at 27 C, with
       1 Mohm in parallel from the pin to VSS, as the amplifier testbenches
       drive it; G_NOM and the simulated codes and errors of this procedure
       hold for this source, and exactly 20 uA into the pin gives more gain
       at a given code
   * - GL
     - held low (high gain) during the whole trim
   * - D4..D0
     - driven at 0 or VDD, static during each reading
   * - RF ports
     - 50 ohm at RFIN and RFOUT, S21 referred to the pads
   * - Frequency
     - 27 GHz
   * - Source power
     - -40 dBm or less

G_NOM is a small-signal figure, so the readings must be taken at -40 dBm
or less to avoid a bias of the trim.

The pads carry 40 fF each, which the macro's figures include, so the
tester's calibration plane is at the pads.

2. Target
=========

The target gain G_NOM is 20.624 dB. It is S21 at 27 GHz of the extracted
core at the typical corner (tt, 27 C, nominal supplies) in high gain at
code 16, printed by the trim testbench as s21_code16_db in ``make test`` on
2026-12-22. It is a constant of the procedure and is renewed whenever the
design changes.

3. Procedure
============

The steps are the following.

1. Hold GL low. Set code 8 and read S21 (G8). Set code 24 and read S21
   (G24).
2. Take the gain as linear in the DAC level 20 log10(5 + code), with slope
   s = (G24 - G8) / (20 log10 29 - 20 log10 13). A slope that is not
   positive rejects the part.
3. Find the level L = 20 log10 13 + (G_NOM - G8) / s.
4. Above 20 log10 36 the code is 31, and below 20 log10 5 it is 0. Both are
   reported as clamped. Otherwise the code is 10^(L/20) - 5 rounded to the
   nearest integer, halves up, and limited to 0..31.
5. Verify: set the code and read S21. The error is e = S21 - G_NOM.
6. If abs(e) exceeds 0.15 dB, read the neighbouring code on the side of the
   error (one code lower when e is positive, one higher when it is
   negative) and keep whichever of the two is closer to G_NOM. No code is
   read twice.
7. Write the code into the part's trim word and log the code, the kept
   S21, abs(e) and the clamp flag.

A part passes when abs(e) is at most the guard-banded limit of section 5.
A clamped part is kept only if its verified error passes as well. None of
the simulated parts in section 4 clamped, so a clamp marks a part outside
the modelled spread and should be logged for failure analysis.

Between codes 8 and 24 the gain rises by 0.94 dB for every dB of DAC
current at the typical corner (0.95 dB at slow and 0.94 dB at fast). The
step of one code is given in the table below (model, ``make population`` on
2026-12-22).

.. list-table::
   :header-rows: 1

   * - Code
     - Step, typical
     - Step, slow
     - Step, fast
   * - 8
     - 0.68 dB
     - 0.69 dB
     - 0.67 dB
   * - 16
     - 0.37 dB
     - 0.37 dB
     - 0.37 dB
   * - 24
     - 0.24 dB
     - 0.24 dB
     - 0.24 dB

The worst error after the verify and neighbour steps is about half a step
at the lowest code that a corner uses. The neighbour threshold of 0.15 dB
is a little under half the step at code 16.

4. Simulated trim errors
========================

The errors of the procedure itself, with an exact S21 reading, are given
in the table below. The first rows come from the trim testbench on the
extracted core (``make test`` on 2026-12-22). The population rows come from
the model (``make population`` on 2026-12-22), which draws 5000 parts at
each process corner, each with its own DAC mismatch and HBT area mismatch,
and runs this procedure on the high-gain law that the model gives each
part.

.. list-table::
   :header-rows: 1

   * - Run
     - Source
     - Parts
     - Codes used
     - Worst abs(e)
   * - trim testbench, typical
     - extracted core
     - 1
     - 16
     - 0.0004 dB
   * - trim testbench, slow
     - extracted core
     - 1
     - 22
     - 0.072 dB
   * - trim testbench, fast
     - extracted core
     - 1
     - 12
     - 0.121 dB
   * - trim testbench, 30 mismatch samples at each corner
     - extracted core
     - 90
     - 13 to 19, 19 to 25, 9 to 14
     - 0.22 dB (typical), 0.13 dB (slow), 0.26 dB (fast)
   * - population, typical
     - model
     - 5000
     - 10 to 23
     - 0.24 dB
   * - population, slow
     - model
     - 5000
     - 14 to 31
     - 0.18 dB
   * - population, fast
     - model
     - 5000
     - 7 to 17
     - 0.32 dB

The population's spread of trimmed gain is 0.11 dB (one sigma) at typical,
0.08 dB at slow and 0.15 dB at fast, and its histograms are in the
datasheet. One slow part in 5000 trims to code 31 without clamping, so the
upward range has little margin left at that corner. Its seeds are printed in
doc/records/population.csv, one for each corner, and the DAC runs use the
kit's mismatch models at seeds 1 to 30.

5. Tester error budget
======================

The tester's repeatability adds to the errors above, because a wrong
reading at code 8 or 24 tilts the interpolation and a wrong verify reading
can keep the worse of two codes. The population was trimmed again with
every reading off by a normal error of the sigma in the table below, and
the error of the kept code was taken from the model.

.. list-table::
   :header-rows: 1

   * - S21 repeatability (one sigma)
     - Worst abs(e), typical
     - Worst abs(e), slow
     - Worst abs(e), fast
     - Parts within 1.0 dB
   * - 0 (exact reading)
     - 0.24 dB
     - 0.18 dB
     - 0.32 dB
     - 15000 of 15000
   * - 0.05 dB
     - 0.30 dB
     - 0.28 dB
     - 0.35 dB
     - 15000 of 15000
   * - 0.10 dB
     - 0.51 dB
     - 0.46 dB
     - 0.49 dB
     - 15000 of 15000
   * - 0.20 dB
     - 0.69 dB
     - 0.68 dB
     - 0.68 dB
     - 15000 of 15000

The budget against the specification's 1.0 dB is given in the table
below, for a tester that holds S21 at 27 GHz repeatable to 0.10 dB (one
sigma). A part passes when the reading of its kept code lies within 0.5 dB
of G_NOM.

.. list-table::
   :header-rows: 1

   * - Term
     - Allocation
   * - Pass limit on the kept reading
     - 0.5 dB
   * - Repeatability, three sigma
     - 0.3 dB
   * - Absolute calibration and fixture drift at 27 GHz
     - 0.2 dB
   * - Total, the specification's limit
     - 1.0 dB

With 0.10 dB of repeatability all simulated parts pass the 0.5 dB limit,
and the worst true error is 0.51 dB. With 0.20 dB, 99.2 % of the parts pass
at typical, 99.7 % at slow and 98.7 % at fast, and the worst true error of
a passed part is 0.69 dB. Three sigma of such a tester (0.6 dB) does not fit
the budget, so it must average four readings at each code, which halves its
sigma.

6. What the simulations leave out
=================================

The model population draws the DAC mismatch from 30 transistor runs of
the DAC and the bias mirror with the kit's mismatch models, shared among
the parts in turn, and the HBT areas from the kit's 10 % sigma for every
npn13G2 instance. Mismatch of the resistors, of the capacitors and of the
stages' other devices is not drawn, and neither is the absolute error of
IREF, which a tester supplies. The population covers high gain only, so
the spread of the low-gain gain after trim is known only from the corners
of the datasheet.
