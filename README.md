# Woodgrain-span

Woodgrain-span is a fully differential rail-to-rail transconductor for gm-C filters on the SKY130 g5v0d10v5 devices, for 3.0 to 3.6 V and -40 to 85 C. Complementary N and P input pairs fold into a complementary folded cascode, and a square-root (translinear) control sets the two tail currents so that the sum of the square roots of the pair currents stays constant, which holds gm flat from rail to rail. A differential-difference CMFB holds the output common mode at VCM. The bias block mirrors a 10 uA reference through a 5-bit binary trim DAC, and the RANGE pin selects 25 uS or 100 uS by switching three of four identical pair units and their fold slices on or off.

## 1 Block diagram

The four leaf cells are xschem schematics; the two levels above them are hand-written SPICE in `spice/woodgrain.spice`.

```
        RANGE TRIM4..0      IREF
             |    |           |
        +----v----v-----------v----+  ICMFB
        |          wg_bias         |----------------------+
        +----+------------------+--+                      |
             | ITAIL, RH, RHB   | IFOLD                   |
INP ---+-----v---------+    +---v-----------+  OUTP  +----v-----+
       |    wg_input   |===>|   wg_fcasc    |------->|  wg_cmfb |<--- VCM
INN ---+  4 N + 4 P    |    | fold sources, |------->|  DDA     |
       |  unit pairs,  |--->| cascodes,     |  OUTN  +----+-----+
       |  gm control,  |ICN | CMFB share    |<------------+ CMO = CMI
       |  power-up     |ICP +-------+-------+
       +---------------+            |
                               OUTP, OUTN
```

## 2 Pins

The top-level subcircuit `woodgrain` has these ports, in this order. `woodgrain_open` adds CMO and CMI, which `woodgrain` joins; the CMFB loop-gain bench breaks the loop there.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | differential input, common mode 0 V to VDD |
| OUTP, OUTN | output | differential output current, common mode set by VCM |
| VCM | input | output common-mode reference, normally VDD/2 |
| IREF | input | 10 uA into an NMOS diode |
| RANGE | input | VDD selects 100 uS, 0 V selects 25 uS |
| TRIM4 .. TRIM0 | input | binary trim code, 16 is the design centre |

## 3 Results

Every row below is judged by `signoff`, the project's sign-off tool, which must be on PATH (it is part of the machine image, as are ngspice and xschem). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`. All figures come from the schematic netlists; nothing is drawn or extracted yet, and the Verilog-A model is not built.

Run S is the whole `signoff run signoff/woodgrain.toml` of 2026-12-24 started at 23:00; run G is `signoff sim signoff/woodgrain.toml gmstep --corner C`, run once at each of the five corners after it, when the gmstep deck had moved to Gear's method (run S read trapezoidal ringing there as 10 us; see doc/failures). The figures are tt, low range / high range; the status looks at every corner. Every row is from the schematic netlists.

| Row | Limit | tt, 25 uS / 100 uS | Status | Run |
|---|---|---|---|---|
| gm_flat | at most 15 % | 8.6 / 8.9 % | pending: 14.7 to 21.6 % at ss_cold, ss_hot, ff_cold | S |
| gm_flat_mismatch | at most 15 % | worst sample 51.6 / 23.4 % | pending: 12 of 40 samples over | S |
| gm_flat_stretch | at most 8 % (stretch) | 8.6 / 8.9 % | missed (stretch rows are printed, not gated) | S |
| gm_flat_tt (project) | at most 15 % at tt | 8.6 / 8.9 % | met | S |
| trim_error | at most 2.5 % | 0.87 / 0.26 % | met at every corner (worst 1.37 %) | S |
| trim_flat (project) | at most 15 % | 10.2 / 10.4 % | pending: 16.4 to 23.2 % at ss_cold, ss_hot, ff_cold | S |
| thd | at most 1 % | 0.32 / 0.32 % | met at every corner (worst 0.68 %) | S |
| dc_gain | at least 50 dB | 66.7 / 65.4 dB | met at every corner (worst 64.2 dB) | S |
| cmfb_pm | at least 55 deg | 85.9 / 79.4 deg | met at every corner (worst 75.9 deg) | S |
| startup_ocm | at most 5 us | 1.27 / 1.46 us | met at every corner (worst 4.79 us) | S |
| startup_gm | at most 2 % | 0.009 / 0.0004 % | met at every corner (worst 0.023 %) | S |
| startup_gm_top (project) | at most 2 % | 0.54 / 0.54 % | met at every corner (worst 1.05 %) | S |
| startup_ocm_top (project) | at most 10 mV | 0.01 / 0.05 mV | met at every corner (worst 0.17 mV) | S |
| startup_late_iref (project) | at most 2 % | 0.54 / 0.54 % | met at every corner (worst 1.05 %) | S |
| gm_loop_settle | at most 1 us | 0.41 / 0.41 us | met at every corner (worst 0.47 us) | G |
| gm_loop_handover (project) | at most 1 us | 0.10 / 0.16 us | met at every corner (worst 0.17 us) | G |
| power | at most 1.2 mW, high range | - / 0.47 mW | met | S |
| function_tt | at most 10 % | 3.1 / 1.7 % | met | S |
| function | at most 30 % | 3.1 / 1.7 % | pending: 19.1 to 36.8 % at ss_cold and ff_cold | S |
| function_ocm (project) | at most 30 mV | 13.9 / 12.4 mV | pending: 39.6 to 74.9 mV at ff_cold and ff_hot | S |
| model_agreement | at most 3 % | not measured | pending: the Verilog-A model is not built | - |

The power is 0.47 mW at tt in the high range, within the 0.75 mW budget of "Woodgrain-span architecture", section 4 (Budgets). gm against input CM at tt from run S, drawn by `tools/plot_gm_cm.py` from that run's gm_cm folder:

![gm against input CM at tt](doc/plots/gm_cm_tt.png)

The open items, with what was measured and why, are in `signoff/pending`, which CI prints first.

## 4 Use

Two commands do everything, each with its own set-up (pip packages, the xschem start-up folder in HOME):

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs every bench once at the typical corner, then prints the results table (build/characterise/results.md) |
| `make test` | netlists the schematics, runs the pytest suite, then `signoff run signoff/woodgrain.toml` whole |

`make char` repeats the unit-pair run that sets the tail ratio k. `.ci/run` installs what CI needs and calls `make test`.

A whole `signoff run` on 8 cores took 45 min 56 s of wall time (run S, from its log: real 45m56s, user 338 min), of which the planted faults took 327 s.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | hand-written device lists of the four leaf cells, with the reasons for their sizes |
| xschem/ | the leaf schematics and symbols, typed out from cells/ by tools/cir2sch.py (do not edit) |
| spice/woodgrain.spice | the two top levels, hand-written; the leaf netlists are built here by xschem |
| benches/ | one ngspice deck a bench, the shared drivers and loads (fixture.spice), the trim body, and the unit-pair run in char/ |
| wgmeas/ | measurement code: THD, gm extraction, the trim search and the post-processing of the decks |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, one note a design failure in doc/failures/, and the gm-against-CM plot in doc/plots/, generated by tools/plot_gm_cm.py |
| tools/ | tools/cir2sch.py, which types the schematics out of cells/, and tools/plot_gm_cm.py |
