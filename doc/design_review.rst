=========================
segura-ka design review
=========================

The plan of segura-ka (segura-ka architecture, all sections) was reviewed
before design work by reading and hand calculation. The first table keeps
the findings of that review, the second the cases of a second reading of
the plan and the specification, and the third the review of the layout
plan (segura-ka architecture, section 6), made before the core was drawn.
Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Figures in the first two tables
are from the schematic, in ``signoff run signoff/lna.toml`` on 2026-12-21,
before the core was drawn.

1. First review
===============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q1 with an undamped inductive load shows a negative base resistance
       below the L_D1 resonance, so S11 rises above 0 dB near 20 GHz.
     - high
     - Interstage damper of rppd and cap_cmim to ground (55 ohm, 90 fF).
       R_FEED1 is chosen with the damper in place, and R_FEED2 is no
       damper.
     - stability_k, stability_delta and input_match at every corner and
       temperature; make feed-sweep.
   * - R2
     - The trim range ran out at the slow corner.
     - medium
     - Range widened, first to (12 + code) x 2.5 uA and then, after the
       case S2 below, to (5 + code) x IREF/6. Q1, Q2 and Q_REP are built
       from repeated instances.
     - gain_trim, gain_trim_mismatch; the trim bench prints the code and
       whether it clamped.
   * - R3
     - A line through codes 8 and 24 against the code itself biases every
       trim.
     - low
     - The search interpolates against 20 log10 of the DAC current in units
       and tries the neighbour when it misses by more than 0.15 dB.
     - tests/test_trim.py (log law returns the exact code); trim bench at
       typical returns code 16.
   * - R4
     - Delta at 0.1 GHz is about S11 x S22, near 1 and set by passives.
     - low
     - The 0.9 budget applies above 5 GHz. The feed sweep shows delta
       falling slightly as R_FEED1 rises (0.9995 at 0.5 kohm, 0.9985 at
       2 kohm).
     - stability_delta; the amp bench prints the frequency and code of the
       worst delta.
   * - R5
     - .noise counted the 50 ohm load's own noise.
     - low to medium
     - The load is noiseless (noisy=0) and the source noise is referred to
       290 K.
     - tests/test_rf.py: a matched 7.3 dB pad reads 7.30 dB at 290 K, and a
       noisy load reads 3 dB more. At 398 K the pad reads 7.30 dB against a
       source at its own temperature and 8.45 dB against 290 K, which is
       the IEEE figure of a hot attenuator.
   * - R6
     - The replica cancels no self-heating, L_S1 drop or HBT mismatch.
     - low
     - These errors are trimmed at 27 C. Q1 runs at 2.59 mA at typical,
       8 % below the 2.83 mA that the replica ratio gives, and the trim
       takes that out with the rest.
     - amp prints ic1_ma and ic2_ma; supply_power; gain_drift.
   * - R7
     - The tone bench's start-up was slow.
     - information
     - The tone starts at 300 ns. The start-up runs at long steps, and a
       dummy source caps the step at 1 ps over the tone alone.
     - tone bench run time, about 8 s a corner.

2. Second review
================

The cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The core is never drawn as one macro, so no amplifier row is held on
       an extracted core, and the wires between leaves are estimates only.
     - high
     - lna_core places and straps the four drawn leaves, with a pin at each
       end of every inductor. It is DRC clean and matches its schematic (90
       devices, 17 ports), and every amplifier row is judged on its flat
       extraction with the inductors and the route estimates put back.
     - signoff/lna_core.toml; every row of signoff/lna.toml.
   * - S2
     - Slow corner and HBT mismatch together exceed the upward trim range.
     - medium
     - Seen on the schematic: with (12 + code) x 2.5 uA, sample 15 at the
       slow corner clamped at code 31 with 0.53 dB of error. The DAC is now
       (5 + code) x IREF/6 (+4.7 dB of current), and the worst error at the
       slow and fast corners over 30 samples each is 0.24 dB.
     - own row gain_trim_mismatch_corners; the population record
       (``make population``), which draws the HBT areas of Q1, Q2 and Q_REP
       and trims 5000 parts at each corner within 0.32 dB.
   * - S3
     - K is judged only at the trimmed code, while the production trim
       probes codes 8 and 24 first.
     - medium
     - The amp bench takes the worst K and delta over the trimmed code and
       codes 0, 8, 24 and 31, and prints the code and frequency of each.
       The least K is 4.03 (fast, -40 C, code 31, 54.6 GHz).
     - stability_k and stability_delta at every corner and temperature.
   * - S4
     - The power-up response cannot show the replica loop's margin, and no
       row judges it.
     - medium
     - A 5 uA step with a 50 ps edge is put into VBIAS of the whole
       amplifier after the operating point, with a 20 ps step limit, at
       codes 0, 16 and 31. The block alone overshot 15 to 16 % and now
       has CFF across half of R_REP.
     - own row bias_loop_overshoot (at most 20 %), worst 0.49 % at slow.

3. Review of the layout plan
============================

The cases of the review of the layout plan are listed in the table below.
The runs named are ``signoff run`` of the configuration given, on the
extracted core, unless the row names a record.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Once the top level holds only the flat extraction of the core, the
       benches' probes of VBIAS and of the Q2 devices name nets and devices
       that the extraction renames, so every amp, tone and bias_step row
       fails as a check that cannot run.
     - high
     - vbias is a labelled pin of lna_core. The collector currents are read
       from the 0 V sources vic1 and vic2 in series with L_D1 and L_D2 in
       circuits/lna.spice.
     - amp, tone and bias_step rows at every corner (signoff/lna.toml).
   * - L2
     - Core wiring between leaves is seen by the amplifier but by no block
       run, so the model drifts off (coll3 costs about 0.23 dB per fF).
     - high
     - Every RF net is drawn inside its leaf up to its edge, and lna_core
       joins the stages on coll with a 4 um TopMetal2 strap. C_OUT sits
       beside Q3. Every leaf and lna_core has its layout key, so the
       amplifier runs and the block runs both simulate extractions.
     - model_agreement (at most 0.009 dB at every corner); the netlists in
       build/signoff/lna/netlists.
   * - L3
     - Route and return inductance of the emitter loop is not extracted.
     - medium
     - L_S1 returns on TopMetal1 to Q1's own ground (4 um by 4.2 um). Every
       RF route and return has a series estimate in circuits/routes.spice,
       written by tools/gen_routes.py from its drawn geometry, and listed in
       the layout document.
     - input_match, gain_band, stability_k and stability_delta
       (signoff/lna.toml).
   * - L4
     - Spirals side by side couple the output back to the input.
     - medium
     - L_IN pins on the west edge, L_D1 on the north and L_S1 on the south
       edge of stage one, L_D2 on the east edge of stage two, 115 um or more
       from the others. The record keeps K at 1.95 or more for a k of 0.01
       between the stage-one spirals, but any k of 0.01 on L_D2 takes K
       below 1. Three damping attempts do not hold it (design notes, note
       17), so the case is open in signoff/pending as out of reach
       (inductor_coupling), and the datasheet gives the coupling below
       which K stays above 1.
     - ``make coupling`` (records/coupling.toml), table in
       doc/records/coupling.csv.
   * - L5
     - Corner crossings run on the schematic do not describe the core as
       built.
     - low
     - The crossing configuration includes the same cells and layout keys
       as signoff/lna.toml.
     - ``make crossings`` (records/crossings.toml), table in
       doc/records/crossings.csv.

4. Review of the second release
===============================

The plan of the second release (segura-ka architecture, section 10) was
reviewed by reading and hand calculation before any of it was built.
Five cases were found on the first reading (N1 to N5) and four on a second
reading of the gain step (N6 to N9). The table below gives each case with
the run or test that now covers it. Figures marked extracted come from
the named run on the extracted core of the second release, on 2026-12-22,
and the rows' own figures from ``make test`` of that day.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With the step behind Q2, neither compression target can be met,
       since Q2 carries the same signal current in both modes.
     - high
     - The step is a switched shunt leg at the interstage node, ahead of
       Q2, so that low gain raises the compression until stage one
       compresses.
     - ``make p1db`` in both modes (doc/records/p1db.csv), extracted:
       -15.3 dBm in high gain and -8.4 dBm in low gain, at ngspice's
       default tolerances, which read the gain high at large signals, so
       both points lie at lower input power, and ``make iip3``
       (doc/records/iip3.csv), IIP3 -12.1 dBm in high gain.
   * - N2
     - One tracking slope in codes per kelvin cannot hold the drift at
       every corner.
     - high
     - The slope is to be a table against the trim code, applied in
       20 log10(5 + code). It belongs to the temperature-tracking code,
       which is not built yet.
     - Not yet covered, listed in signoff/pending (tracking_code).
   * - N3
     - R_LOAD's gain in coupling margin holds only in the band, so a
       threshold cannot be assumed.
     - high
     - The coupling record runs on the new stage two in both modes, and
       each threshold is measured at both signs.
     - ``make coupling`` (records/coupling.toml), with its row
       coupling_threshold, tables in doc/records/coupling.csv and
       coupling_thresholds.csv. Extracted: -0.0037 for L_IN with L_D2,
       beyond 0.005 for every other pair and sign. The drawn macro's rows
       coupling_margin (largest Neumann k 0.115 of its threshold) and
       macro_stability_k (least K 8.22 with the computed coupling, fast,
       -40 C) in signoff/lna_macro.toml.
   * - N4
     - S22 of -10 dB fails over most of the first plan's range of R_P.
     - medium
     - R_P is held at 190 ohm (R_LOAD of 229 ohm across L_D2's own
       1.0 kohm), with C_OUT of 86 fF and L_D2 of 395 pH.
     - output_match, output_match_corners, low_output_match and
       low_output_match_corners, and gain_band at every corner
       (signoff/lna.toml).
   * - N5
     - An active-high GL needed an inverter for switches in the cascode's
       base.
     - low
     - The NMOS switch sits at the leg's cold end with its source at VSS,
       so GL drives its gate directly.
     - low and mode benches (signoff/lna.toml).
   * - N6
     - The switch, not the resistor, set the step, and its drift spread
       the step over corners.
     - high
     - The leg is R_STEP of 13.9 ohm and a 48 um switch of about 10 ohm,
       and L_D1 is tuned with the off leg in place.
     - gain_step at every corner and temperature (extracted: 5.22 to
       7.99 dB, so the spread exceeds the +-1 dB budget, design notes,
       note 22), and the high-gain rows with the off leg drawn.
   * - N7
     - S11 moved further than budgeted with the mode.
     - medium
     - L_IN and L_D1 centre the input match between the two modes.
     - input_match and low_input_match at every corner and temperature.
   * - N8
     - The low-gain noise figure left out the leg's own noise.
     - medium
     - The leg's noise is in the budget. The interstage damper is removed,
       because with it the low-gain noise figure reached 5.8 dB at the slow
       corner at 125 C (design notes, note 21).
     - low_noise_figure at every corner and temperature (extracted:
       5.32 dB at the slow corner at 125 C).
   * - N9
     - The switch's drain floated in high gain after power-up.
     - low
     - R_DRAIN of 15 kohm ties the drain to VSS.
     - mode bench: tone gain after power-up in both modes against S21 at
       the trimmed code (extracted: within 0.24 dB in high gain and
       0.015 dB in low gain), and the high-gain tone gain before and after
       a 6 ns low-gain interval, within 0.09 dB at every corner (design
       notes, note 27).

5. Review of the field-solve plan
=================================

The plan for the drawn spirals and their field solve (segura-ka
architecture, sections 10.4 and 10.7) was reviewed by reading, with short
numpy checks of Neumann sums over the kit's inductor2 ports and of a
two-dimensional current solve of trace sections. Five cases were found
(E1 to E5). The table below gives the four that the drawn macro covers,
with the run or test that covers each, from ``make test`` on 2026-12-22.
E5 belongs to the field solve, which is not built yet and stands in
signoff/pending (field_solve).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The spirals were to be solved as open paths. An open port of 7 to
       23 um changes k at 200 to 300 um by 65 to 155 %, enough to flip its
       sign.
     - high
     - lna/spirals.py closes each spiral's path by a straight strip across
       its two core pins, after its leads and the PCell's own leads.
     - test_opened_loop_closed_by_the_rule in tests/test_spirals.py (an
       opened loop closed by the rule against the closed loop, M within
       1 % at gaps of 7, 15 and 23 um).
   * - E2
     - The core's ground mesh carries eddy currents at 27 GHz, which a
       magnetostatic sum cannot see, and raises the magnitude of k by up
       to 1.7 times.
     - high
     - The drawn macro holds each Neumann k to a fifth of its threshold
       rather than a third, until the field solve's screened solve
       confirms it.
     - coupling_margin in signoff/lna_macro.toml: the largest share is
       0.115, so 0.20 with the factor of 1.7. The screened solve is not
       built yet.
   * - E3
     - The planned tests could not fail for a sign slip between the solve
       and the netlist, a frequency in the wrong unit or swapped layers.
     - high
     - The sign is tested through the whole chain, from a GDS with two
       inductor2 cells to the written coupling file and its node order.
       The round wire and the two-layer strip belong to the field solve.
     - test_turned_spiral_couples_negatively,
       test_mirrored_spiral_couples_positively,
       test_node_order_flips_the_record_not_the_element and
       test_written_files_couple_in_ngspice in tests/test_spirals.py. The
       field solve's own tests are not built yet.
   * - E4
     - The macro's sign-off would have rested on spiral models and a
       coupling made outside CI from a GDS that is never committed.
     - high
     - The build writes build/circuits/spirals.spice and coupling.spice
       from the GDS it has just drawn, and the extracted netlist that the
       sign-off tool simulates takes its spirals from the same run. The
       spirals bench refuses a netlist whose spirals differ from the
       record that the coupling came from.
     - ``make spirals`` in ``make test``, the rows spiral_inductance and
       coupling_margin, and the pex and lvs checks of
       signoff/lna_macro.toml, which compare the drawn spirals' parameters
       with the schematic's.
