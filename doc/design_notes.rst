=======================
segura-ka design notes
=======================

Each design failure met while building the amplifier is kept here with its
cause and its fix. Figures are from the schematic. The runs named are
``signoff sim signoff/lna.toml BENCH --corner CORNER`` or ``signoff run
signoff/lna.toml`` on 2026-12-21, unless a note names a scratch run.

1. Stage one had a negative input resistance below the band
===========================================================

The first cut had a 150 ohm damper in series with about 100 fF on the
interstage node. In a scratch sweep of the whole amplifier with an ideal
VBIAS source, |S11| rose above 1 from 9 to 17 GHz and K reached -430 at
9.4 GHz at typical. The Miller term through the collector-base capacitance of
Q1, with L_D1 still inductive below its resonance, gave the base a negative
real part, as the architecture review had found. The damper's capacitor was
too small to act below 20 GHz.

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
