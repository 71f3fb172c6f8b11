# segura-ka

segura-ka is an open hard macro for IHP SG13G2: a two-stage 25 to 29 GHz low-noise amplifier with a trimmed HBT bias, for the receive channels of millimetre-wave fixed-wireless backhaul chips. The macro is drawn whole, its four spirals included, and comes with LEF abstracts. Stage one is an npn13G2 common-emitter stage with inductive emitter degeneration, matched for noise and input together. Stage two is an npn13G2 cascode whose output tank is loaded by a kit rppd resistor (R_LOAD), so that a single L-section matches it to 50 ohm across the band. A switched shunt leg at the interstage node gives a low-gain mode of about 7 dB less gain and 7 dB more input compression (from runs at ngspice's default tolerances, which read the gain high at large signals, so both compression points lie at lower input power), selected by the static pin GL. Both stages take their bias from one diode-connected HBT replica, fed by a 5-bit current-mirror trim DAC from a PTAT reference at pin IREF. The input bias reaches Q1 through a kit rppd resistor (R_FEED1) on the pad side of the series input inductor, behind the cap_cmim DC block, so it shunts a 50 ohm node rather than the base. The specification judges the amplifier with lumped inductors of Q 15 outside the core, and the drawn macro is judged again with its own spirals.

## 1 Block diagram

The outer box is the edge of the drawn macro (lna_macro), with its pins marked o. The dotted box inside it is the edge of the drawn core (lna_core), and each * is a pin of the core. The four spirals lie inside the macro's edge and outside the core, each joined to two core pins by short leads. The pads stay outside the macro.

```
 #=====================================================================================================#
 #                 L_IN (spiral_lin)          L_D1 (spiral_ld1)                    L_D2 (spiral_ld2)    #
 #              feed *--(((((--* base      coll *--(((((--* vdd1 o (1.2 V)   coll3 *--(((((--* vdd o (1.5 V)
 # .................:...........:...............:..............................:.......R_LOAD.....   #
 # :          C_IN    |           |               |                              +--/\/\/--+ vdd    :   #
 RFIN o-*--||-------+           +--B  Q1  C-----+---||---+--- B Q2 C -- E Q3 C --+-----||-----* o RFOUT
 # :                  |                 E         |   C_C  |           B                 C_OUT      :   #
 # :           R_FEED1|                 |       C_STEP     R_FEED2    divider + bypass             :   #
 # :                  |                 |       R_STEP      |                                       :   #
 # :                  |                 |   GL o--| M_STEP  |                                       :   #
 # :                  +-----------------|----VBIAS*---------+                                       :   #
 # :                                    |      |                                                    :   #
 # :                                    |  lna_bias <--IDAC-- trim_dac <--o IREF, o D4..D0          :   #
 # ....................................:..............................................................   #
 #                                emit *--(((((--* vss o                                               #
 #                                  L_S1 (spiral_ls1)                                                  #
 #=====================================================================================================#
```

The specification's rows are judged on the top level circuits/lna.spice, which places lna_core with four lumped inductors of Q 15 in place of the spirals (circuits/ind_q15.spice), the series estimates of the drawn RF routes (circuits/routes.spice) and two 0 V sources that sense the collector currents. The drawn macro is judged on its own rows with models of its drawn spirals and their computed coupling (section 2).

The leaves are xschem schematics in circuits/ (lna_stage1, lna_stage2, lna_bias, trim_dac), lna_core is an xschem sheet of their symbols, and lna_macro a sheet of lna_core and the four spirals. Each is drawn by one Magic Tcl script in layout/, and the spirals are the kit's inductor2 PCell. The layout, its routes and its records are described in doc/layout.rst, and the macro in the datasheet's section 13.

## 2 Results

The figures below come from `make test` on 2026-12-22, that is `signoff run signoff/lna.toml`, on the extracted core with the inductors and the route estimates put back. Typical is tt, 1.5 V and 1.2 V, 27 C. The worst case is taken over the three corners, at -40, 27 and 125 C where the row asks for it, and over the mismatch samples. The trim always runs in high gain, and the low-gain figures are taken at the code trimmed in high gain. The datasheet (doc/datasheet.rst) gives every row with its least, typical and greatest value, the curves and the records, and the production trim procedure is in doc/trim_procedure.rst.

| Figure | Typical | Worst over corners | Limit | Run |
|---|---|---|---|---|
| Tone gain at 27 GHz, -30 dBm, after power-up | 20.8 dB | 20.4 dB (fast) | at least 12 dB | tone |
| S21 at 27 GHz at code 16 (G_NOM) | 20.62 dB | | | trim |
| Trim error (trimmed code at typical: 16) | 0.0004 dB | 0.12 dB (fast), 0.26 dB (mismatch, fast) | at most 1.0 dB | trim |
| S21 over 25 to 29 GHz, least, high gain | 18.7 dB | 17.4 dB (slow, 125 C) | at least 12 dB | amp |
| S11 over 25 to 29 GHz, greatest, high gain | -10.9 dB | -8.1 dB (fast, -40 C) | at most -7 dB | amp |
| S22 over 25 to 29 GHz, greatest, high gain | -14.3 dB | -13.6 dB (typical, 125 C), -10.4 dB (fast, -40 C) | at most -10 dB at typical, -9 dB at slow and fast (own rows) | amp |
| Noise figure at 27 GHz, 290 K source, high gain | 2.37 dB | 3.33 dB (slow, 125 C) | at most 5.0 dB (stretch 3.5 dB at typical) | amp |
| Least K, 0.1 to 100 GHz, codes 0, 8, 24, 31 and trimmed, high gain | 15.3 | 14.3 (fast, -40 C) | above 1 | amp |
| Greatest delta, same | 0.9986 | 0.9989 (fast, 125 C) | below 1 | amp |
| Supply power | 8.10 mW | | at most 12 mW (typical) | amp |
| Gain step, high less low gain S21 at 27 GHz | 6.76 dB | 5.22 dB (slow, 125 C) to 7.99 dB (fast, -40 C) | 5 to 9 dB (own row) | low |
| S21 at 27 GHz, low gain | 13.86 dB | | | low |
| S21 over 25 to 29 GHz, least, low gain | 12.9 dB | 12.1 dB (fast, 125 C); missed at the fast crossing with both rails low, 11.90 dB (ff with bcs passives, 125 C, VDD 1.425 V, VDD1 1.14 V, `make crossings`, extracted core) | at least 12 dB (own row) | low |
| S11 over 25 to 29 GHz, greatest, low gain | -13.6 dB | -10.3 dB (fast, -40 C) | at most -7 dB (own row) | low |
| S22 over 25 to 29 GHz, greatest, low gain | -14.4 dB | -14.0 dB (typical, 125 C), -10.1 dB (fast, -40 C) | at most -10 dB at typical, -9 dB at slow and fast (own rows) | low |
| Noise figure at 27 GHz, low gain | 4.20 dB | 5.32 dB (slow, 125 C) | at most 5.5 dB (own row) | low |
| Least K, codes 0, 31 and trimmed, low gain | 60.8 | 53.6 (slow, 125 C) | above 1 (own row) | low |
| Greatest delta, same, low gain | 0.9986 | 0.9989 (fast, 125 C) | below 1 (own row) | low |
| Settling after a GL edge, to 0.2 dB of the steady gain | 1.57 ns | 2.06 ns (slow) | at most 20 ns (own row) | mode |
| S21 drift, -40 to 125 C at fixed code | 1.36 dB | 1.61 dB (slow) | at most 3.0 dB (stretch 1.5 dB) | drift |
| DAC least step (nominal, then 30 mismatch samples) | 0.99 LSB | 0.91 LSB (slow) | above 0 LSB | dac |
| Model against transistors, S21 at 27 GHz, code 16 | 0.043 dB | 0.043 dB (typical) | at most 0.5 dB | model |
| VBIAS overshoot after a 5 uA step, worst code | 1.9 % | 4.0 % (fast) | at most 20 % (own row) | bias_step |

The records below run outside CI on the extracted core at typical, each by its make target on 2026-12-22, and have no limit of the specification.

| Figure | High gain | Low gain | Run |
|---|---|---|---|
| Input 1 dB compression at 27 GHz, from runs at ngspice's default tolerances, which read the gain high at large signals, so both points lie at lower input power | -15.3 dBm (output +4.3 dBm) | -8.4 dBm (output +4.5 dBm) | `make p1db` |
| Third-order intercept, tones at 26.9 and 27.1 GHz | IIP3 -12.1 dBm, OIP3 +8.6 dBm, IM3 slope 2.91 dB/dB | not run | `make iip3` |
| Coupling threshold, L_IN with L_D2 (least K over four corners and both modes) | -0.0037 (fast, -40 C) | | `make coupling` |

The drawn macro is judged by `signoff run signoff/lna_macro.toml` on its own rows, with the sign-off tool's extraction of the core, the models of the drawn spirals with their leads, and their coupling from a Neumann sum over the drawing, at the three corners and at -40, 27 and 125 C. The figures below come from `make test` on 2026-12-22, and the datasheet's section 13 gives the spirals and every row.

| Figure of the drawn macro | Typical | Worst | Limit | Run |
|---|---|---|---|---|
| S21 over 25 to 29 GHz, least, high and low gain | 18.48 dB, 12.69 dB | 17.25 dB (slow, 125 C), 12.07 dB (fast, 125 C); the macro was not run at the crossings, where the core misses the low-gain row at the fast crossing with both rails low (11.90 dB, `make crossings`, extracted core) | at least 12 dB | high, low |
| S11 over 25 to 29 GHz, greatest, high and low gain | -10.73 dB, -12.30 dB | -10.02 dB (slow, -40 C), -9.35 dB (fast, -40 C) | at most -7 dB | high, low |
| S22 over 25 to 29 GHz, greatest, high and low gain | -11.15 dB, -11.44 dB | -10.67 dB, -10.92 dB (typical, 125 C), -9.00 dB, -9.10 dB (slow, 125 C) | at most -10 dB at typical, -9 dB at slow and fast | high, low |
| Noise figure at 27 GHz, high and low gain | 2.52 dB, 4.40 dB | 3.48 dB, 5.45 dB (slow, 125 C) | at most 5.0 dB, 5.5 dB | high, low |
| Least K, 0.1 to 100 GHz, high and low gain | 10.4, 57.4 | 8.2, 45.1 (fast, -40 C) | above 1 | high, low |
| Largest error of a drawn spiral and its leads against the top level's inductor | 2.92 % (L_D2) | | at most 3 % | spirals |
| Largest Neumann k of a pair against its coupling threshold | 0.115 (L_IN with L_S1) | | at most 0.2 | spirals |

Every locked row is met on the extracted core at all three corners, at -40, 27 and 125 C and over the mismatch samples, and so is every own row of the two modes at the three corners. At the fast crossing with both rails low (ff with bcs passives, 125 C, VDD 1.425 V, VDD1 1.14 V, `make crossings` on the extracted core, outside CI) the own low-gain band row fails: the least low-gain S21 over the band is 11.90 dB against 12 dB, while the specification's gain row, held in high gain, is met there. `signoff run signoff/lna.toml` ends in SIGNOFF OPEN, because the circuit fault stage_one_on_vdd is no longer caught by the model's row (0.46 dB at the fast corner against 0.5 dB) and stays in as a listed miss. The faults rfout_across_input, gl_on_d4 and bit4_unit_on_bit3 are caught. The cells' own configurations and the macro's end in SIGNOFF PASS, except lna_stage2, whose own gain row of 14 dB was set for the first release's tank and now reads 9.1 to 9.9 dB by design. The stretch drift row is missed (1.61 dB at the slow corner) and is printed as such. signoff/pending lists everything that stays open, with its reason.

The model's population (`make population`, 5000 parts at each corner) trims every part within 0.32 dB of G_NOM, with 100 % yield on the gain, trim and drift limits.

## 3 Ports

The macro's ports are listed below. The code pins are static and are set by the production trim.

| Port | Direction | Description |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm RF ports, 40 fF of pad capacitance each (in the testbench port) |
| IREF | input | reference current, driven in the amplifier testbenches by a source proportional to absolute temperature of 20 uA at 27 C with 1 Mohm in parallel from the pin to VSS; G_NOM, the trimmed codes and the trim errors hold for that source, and exactly 20 uA into the pin gives more gain at a given code and may trim a part to another code |
| D4..D0 | input | trim code, active high, D4 is the MSB |
| GL | input | low-gain mode, active high, static, driven at 0 or VDD like D4..D0 |
| VDD1 | supply | 1.2 V, stage one collector |
| VDD | supply | 1.5 V, stage two, bias and DAC |
| VSS | supply | ground and substrate |

The DAC output is (5 + code) x IREF/6, 70 uA at code 16, and the mirror gives the replica four times that. The top code reaches +4.7 dB of current and code 0 reaches -12.5 dB.

## 4 Building and testing

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into build/venv, netlists the schematics into build/circuits, draws the layouts into build/layout and runs the amplifier bench at typical |
| `make test` | runs pytest and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | runs the Magic scripts of layout/ into build/layout |
| `make layout-plot` | renews the pictures of the core and the macro, doc/plots/lna_core_layout.png and lna_macro_layout.png |
| `make abstracts` | Magic's LEF abstracts of lna_core and lna_macro, build/layout/*.lef |
| `make extract` | the macro's own extraction, with the core and the spirals as black boxes, build/extract/lna_macro.spice |
| `make spirals` | reads the drawn spirals from the macro's GDS and writes their models, their coupling and a table, build/circuits/spirals.spice, coupling.spice and spirals.csv |
| `make coupling` | record outside CI: the least K with each pair of inductors coupled alone, in both modes at four corners, and the threshold of each pair with L_D2 at both signs, doc/records/coupling.csv and coupling_thresholds.csv |
| `make crossings` | record outside CI: the crossings of the corners, doc/records/crossings.csv |
| `make curves` | record outside CI: S parameters and noise figure in both modes and S21 against temperature at the three corners, doc/records/curves*.csv and doc/plots/curves_*.png |
| `make p1db` | record outside CI: input 1 dB compression at 27 GHz at typical in both modes, doc/records/compression.csv, doc/records/p1db.csv and doc/plots/p1db.png |
| `make iip3` | record outside CI: two-tone third-order intercept at 26.9 and 27.1 GHz at typical in high gain, doc/records/iip3.csv, doc/records/iip3_tones.csv and doc/plots/iip3.png |
| `make population` | record outside CI: the model's trimmed-gain population, doc/records/population.csv and the histograms in doc/plots |
| `make datasheet` | renews the datasheet's table of characteristics, doc/characteristics.rst, from the last `make test` |
| `make feed-sweep` | record on the schematic: the R_FEED1 sweep, doc/feed_sweep.csv and doc/plots/feed_sweep.png |

A record is tabulated whatever its verdict, and make then fails with it. The curve records also copy their curves into doc/records/ and draw them into doc/plots/ with tools/plot_curves.py. `python3 tools/gen_routes.py` writes circuits/routes.spice and doc/routes.rst after a route changes.

The project needs `signoff`, the sign-off tool installed on its machines. It judges what the project builds and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice, xschem, Magic, Netgen, KLayout (with its Python module, in $PYTHON_EXE) and the IHP SG13G2 kit under PDK_ROOT, and numpy, scipy, scikit-rf, matplotlib and pytest from PyPI. .ci/run installs the system packages, checks for every tool and calls `make test`.

## 5 Repository

| Folder | Contents |
|---|---|
| circuits/ | leaf schematics and symbols, the core and macro sheets, top level, route estimates, lumped inductor and spiral models |
| layout/ | one Magic Tcl script a cell, their helpers, the kit PCell writer, and the macro's abstracts and black-box extraction |
| benches/ | plain ngspice decks of the DAC and of each drawn cell |
| lna/ | S-parameter, noise and trim code, the command benches, the model and its population, the drawn spirals' coupling, and the benches of the records |
| signoff/ | configurations, locked limits, shared corners, cells and benches, pending list |
| records/ | configurations of the records outside CI |
| tests/ | pytest tests, their own inputs in tests/cases/, deliberate test bugs in tests/faults/ |
| tools/ | generators of the DAC schematic and the route estimates, record tables, curve and population plots, the datasheet's table, layout picture |
| doc/ | datasheet, production trim procedure, layout, design review, design notes, records, R_FEED1 sweep, plots |
