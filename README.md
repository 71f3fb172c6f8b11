# segura-ka

segura-ka is an open hard macro for IHP SG13G2: a two-stage 25 to 29 GHz low-noise amplifier with a trimmed HBT bias, for the receive channels of millimetre-wave fixed-wireless backhaul chips. Stage one is an npn13G2 common-emitter stage with inductive emitter degeneration, matched for noise and input together. Stage two is an npn13G2 cascode. Both take their bias from one diode-connected HBT replica, fed by a 5-bit current-mirror trim DAC from a PTAT reference at pin IREF. The input bias reaches Q1 through a kit rppd resistor (R_FEED1) on the pad side of the series input inductor, behind the cap_cmim DC block, so it shunts a 50 ohm node rather than the base. The inductors are lumped models with a Q of 15, outside the core.

## 1 Block diagram

```
            C_IN        L_IN               VDD1 (1.2 V)                    VDD (1.5 V)
 RFIN o--||--+--(((((--+                     |  L_D1                         |  L_D2
             |         |                   (((((                           (((((
      R_FEED1|         +--B Q1 C-------------+--||--+-- B Q2 C -- E Q3 C ----+--||--o RFOUT
             |              E                |  C_C |                 B        C_OUT
             |            (((((  L_S1     damper    R_FEED2          divider
             |              |            (R + C)    |                + bypass
             +------------VBIAS---------------------+
                            |
 IREF o--> trim_dac --IDAC--> lna_bias (1:4 PMOS mirror, Q_REP, R_REP = 10 R_FEED1, 1.36 pF)
 D4..D0 o-->
```

The leaves are xschem schematics in circuits/ (lna_stage1, lna_stage2, lna_bias, trim_dac). The top level, circuits/lna.spice, places them with the four inductors (circuits/ind_q15.spice) and the estimated loads of the wires between leaves.

## 2 Results at typical

The figures below come from `signoff run signoff/lna.toml` on 2026-12-21, typical corner (tt, 1.5 V and 1.2 V, 27 C), simulated on the schematic. No layout is extracted yet. The corner and mismatch results of the same run are in build/signoff/lna/spec/table.md after `make test`.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Tone gain at 27 GHz, -30 dBm, after power-up | 25.3 dB | at least 12 dB | tone |
| S21 at 27 GHz at code 16 (G_NOM) | 25.57 dB | | trim |
| Trimmed code, trim error | 16, 0.0005 dB | at most 1.0 dB | trim |
| S21 over 25 to 29 GHz, least | 22.8 dB | at least 12 dB | amp |
| S11 over 25 to 29 GHz, greatest | -11.6 dB | at most -7 dB | amp |
| Noise figure at 27 GHz, 290 K source | 2.72 dB | at most 5.0 dB (stretch 3.5 dB) | amp |
| Least K, 0.1 to 100 GHz, codes 0, 8, 16, 24, 31 | 4.92 (code 31, 48.9 GHz) | above 1 | amp |
| Greatest delta, 0.1 to 100 GHz, same codes | 0.9987 (code 31, 0.1 GHz) | below 1 | amp |
| Supply power | 7.86 mW | at most 12 mW | amp |
| Q1 and Q2 collector currents | 2.59 mA, 2.74 mA | | amp |
| S21 drift, -40 to 125 C at fixed code | 1.20 dB | at most 3.0 dB (stretch 1.5 dB) | drift |
| VBIAS overshoot after a 5 uA step, worst code | 0.46 % | at most 20 % (own row) | bias_step |
| DAC least step, INL (nominal) | 0.99 LSB, 0.10 LSB | above 0 LSB | dac |

Every row of the specification is met on the schematic at all three corners, at -40, 27 and 125 C and over the mismatch samples, except the stretch drift row (1.91 dB at the slow corner). The model row is not built. Open items stand in signoff/pending.

## 3 Ports

The macro's ports are listed below. The code pins are static and are set by the production trim.

| Port | Direction | Description |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm RF ports, 40 fF of pad capacitance each (in the testbench port) |
| IREF | input | 20 uA at 27 C, proportional to absolute temperature, into the pin |
| D4..D0 | input | trim code, active high, D4 is the MSB |
| VDD1 | supply | 1.2 V, stage one collector |
| VDD | supply | 1.5 V, stage two, bias and DAC |
| VSS | supply | ground and substrate |

The DAC output is (5 + code) x IREF/6, 70 uA at code 16, and the mirror gives the replica four times that. The top code reaches +4.7 dB of current and code 0 reaches -12.5 dB.

## 4 Building and testing

Two commands serve.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into build/venv, netlists the schematics into build/circuits and runs the amplifier bench at typical |
| `make test` | runs pytest and `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make feed-sweep` renews the R_FEED1 sweep (doc/feed_sweep.csv, doc/plots/feed_sweep.png).

The project needs `signoff`, the sign-off tool installed on its machines. It judges what the project builds and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice, xschem and the IHP SG13G2 kit under PDK_ROOT, and numpy, scipy, scikit-rf, matplotlib and pytest from PyPI. .ci/run installs the system packages and calls `make test`.

## 5 Repository

| Folder | Contents |
|---|---|
| circuits/ | leaf schematics, top level, inductor model |
| benches/ | plain ngspice deck of the DAC |
| lna/ | S-parameter, noise and trim code, and the command benches |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests and their own inputs in tests/cases/ |
| tools/ | generator of the DAC schematic |
| doc/ | design review, design notes, R_FEED1 sweep |
