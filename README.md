# Woodgrain-span

Woodgrain-span is a fully differential rail-to-rail transconductor for gm-C filters on the SKY130 g5v0d10v5 devices, for 3.0 to 3.6 V and -40 to 85 C. Complementary N and P input pairs fold into a complementary folded cascode, and a square-root (translinear) control sets the two tail currents so that the sum of the square roots of the pair currents stays constant, which holds gm flat from rail to rail. A differential-difference CMFB holds the output common mode at VCM. The bias block mirrors a 10 uA reference through a 5-bit binary trim DAC, and the RANGE pin selects 25 uS or 100 uS by switching three of four identical pair units and their fold slices on or off.

## 1 Block diagram

The four leaf cells are xschem schematics, and the input stage wg_input is also drawn as a Magic layout. The two levels above them are hand-written SPICE in `spice/woodgrain.spice`.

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

Every row below is judged by `signoff`, the project's sign-off tool, which must be on PATH (it is part of the machine image, as are ngspice, xschem, Magic and OpenVAF). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints first.

Run W5 is `.ci/run` (which calls `make test`) on a clean clone of commit e16577d with an empty HOME, started 2026-12-26 at 03:42: the pytest suite (431 tests), then `signoff run` of both configurations. It took 34 min 58 s of wall time on 8 cores from start to finish of make test (build/test/run.txt: wall_s = 2098; time of .ci/run: real 35m11s, user 244.7 min), which is over the 25 minutes that the architecture allows, and stands in signoff/pending as `signoff_wall_time`. The clone lay outside the folder that holds the locked limits, so signoff's lock check was not applicable in either configuration. The project's limits files are unchanged since run W4 (commit 33c47a6), in which that check passed, and a checksum comparison with the lock (`rsync -rlnc`) found no difference after run W5. The analog configuration signoff/wg_input.toml ended in SIGNOFF PASS. In the models configuration signoff/woodgrain.toml all 23 spec items passed, gm_flat_mismatch among them: the 40 fixed-seed samples at tt are all within 15 %, the worst 10.4 % (sample 4, low range). Three of the four planted faults were caught; the fourth, dac_msb_half, is a listed miss (below), so the models configuration ended in SIGNOFF OPEN. In every bench of the models configuration wg_input is simulated from its extracted layout (capacitance only), and wg_bias, wg_fcasc and wg_cmfb from their schematics with estimated wire loads, so every transistor figure below comes from the extracted wg_input (signoff's own table labels these runs "on the schematic", because three cells are not drawn). input_gm_flat simulates the extracted wg_input alone, and model_agreement compares the Verilog-A model with those transistors.

The table gives the figures of run W5 (build/signoff/woodgrain/spec/values.csv of that run): the worst value at tt in each range (low / high), and the worst value over the five corners with where it fell. Every row is met, and every figure is the one that run W4 gave. doc/datasheet.rst and its curves were built from run W5 by `make datasheet plots` in the clone of that run.

| Row | Limit | tt, 25 uS / 100 uS | Worst | Where |
|---|---|---|---|---|
| gm_flat | at most 15 % | 6.87 / 6.32 | 12 % | - |
| gm_flat_mismatch | at most 15 % | - / - | 10.4 % | tt rng=0 sample 4 |
| gm_flat_stretch | at most 8 % | 6.87 / 6.32 | 6.87 % | tt rng=0 |
| trim_error | at most 2.5 % | 0.384 / 0.531 | 0.929 % | ff_cold rng=1 |
| thd | at most 1 % | 0.319 / 0.321 | 0.496 % | ss_cold rng=1 |
| dc_gain | at least 50 dB | 66.8 / 65.6 | 64.8 dB | ss_hot rng=1 |
| cmfb_pm | at least 55 deg | 84.9 / 77 | 74.1 deg | ff_cold rng=1 |
| startup_ocm | at most 5 us | 2.26 / 2.97 | 3.4 us | ss_cold rng=1 |
| startup_gm | at most 2 % | 8.35e-05 / 0.000307 | 0.000307 % | tt rng=1 |
| gm_loop_settle | at most 1 us | 0.664 / 0.727 | 0.789 us | ss_hot rng=1 |
| power | at most 1.2 mW | - / 0.5 | 0.5 mW | tt rng=1 |
| function_tt | at most 10 % | 5.37 / 4.2 | 5.37 % | tt rng=0 |
| function | at most 30 % | 5.37 / 4.2 | 24.9 % | ff_cold rng=0 |
| model_agreement | at most 3 % | 2.31 / 2.63 | 2.66 % | ss_cold rng=1 |
| trim_flat | at most 15 % | 8.2 / 7.67 | 14.5 % | ff_cold rng=1 |
| trim_step | at most 2 % | 1.32 / 1.28 | 1.91 % | ff_cold rng=1 |
| gm_flat_tt | at most 15 % | 6.87 / 6.32 | 6.87 % | tt rng=0 |
| function_ocm | at most 30 mV | 4.25 / 5.16 | 22.4 mV | ff_hot rng=1 |
| startup_gm_top | at most 2 % | 0.00248 / 0.00371 | 0.0257 % | ff_hot rng=0 |
| startup_ocm_top | at most 10 mV | 0.23 / 0.59 | 0.85 mV | ss_hot rng=1 |
| startup_late_iref | at most 2 % | 0.00248 / 0.00371 | 0.023 % | ff_hot rng=0 |
| startup_late_settle | at most 5 us | 1.7 / 2.62 | 2.97 us | ss_cold rng=1 |
| gm_loop_handover | at most 1 us | 0.332 / 0.422 | 0.472 us | ss_hot rng=1 |
| model_agreement_tt | at most 3 % | 2.31 / 2.63 | 2.63 % | tt rng=1 |

gm_flat, gm_flat_tt, gm_flat_stretch, trim_flat and input_gm_flat, and the curves of gm against input common mode, are read on a CM ramp of 50 mV/us with the input toggled by +/-5 mV every 0.5 us. The gm control lags this ramp through the handover, so they read the handover's dip and peak low and understate the static variation. The understatement is largest at the cold corners in the high range, where the static variation comes close to the limit.

input_gm_flat, on the extracted wg_input alone in the analog configuration, is met at every corner in run W5. gm_flat_stretch, the 8 % stretch row, is met at tt (6.9 % in the low range); it gates nothing. doc/plots/gm_cm_tt.png shows run W5's curve at tt:

![gm against input CM at tt](doc/plots/gm_cm_tt.png)

The mismatch yield was recorded once by `make mismatch-yield YIELD_SAMPLES=100` (2026-12-25, started 17:33, about 30 min on 8 cores), at tt on the extracted wg_input of commit 33c47a6, with seeds 10001 to 10100 in each range. The 200-sample record has not been run, and it stands in signoff/pending.

| Range | Samples | Within 15 % | Mean | Standard deviation | Worst (seed) |
|---|---|---|---|---|---|
| 25 uS | 100 | 100 | 7.97 % | 1.28 % | 11.67 % (10026) |
| 100 uS | 100 | 100 | 7.52 % | 1.18 % | 10.52 % (10026) |

The planted faults of run W5 are listed below.

| Fault | Patch | Caught by | Figure in W5, low / high range |
|---|---|---|---|
| clamp_left_out | the gates of the clamp devices XMK2A-C wired to their drains, in the schematic and the layout | gm_flat_tt | 27.9 / 29.0 % |
| dac_msb_half | the DAC's most significant bit with half its units | function_tt: not caught, a listed miss | 5.00 / 6.07 % against 10 % |
| dac_msb_half_model | the same patch | model_agreement_tt | 19.3 / 19.9 % |
| dac_bit3_half | the DAC's bit 3 with half its units | model_agreement_tt | 9.50 / 9.60 % |
| input_crossed_gates (wg_input.toml) | the gates of one unit pair crossed in the layout | LVS of the analog configuration | mismatch found |

The gm control's N command now runs at the unit's whole I_N: FB is fed by three copies of the loop diode ML5, its PMOS mirror (XMF2, XMF3, XMK4, W = 8 um, L = 4 um) and the N-tail master are built of matched parts, and the clamp is a series device XMK2 whose gate comes from copies of itself and of the master at 3 x 17/16 I_T, so no comparator node remains. In run W3 the N-only plateau current had a sigma of 12 % and 15 of 40 samples exceeded 15 % (doc/failures, N command path too coarse for matching). The CM-sweep benches now pair each positive sample with a negative one interpolated to the same CM, because a mismatched sample's offset drift across the handover had entered gm (doc/failures, gm read low on the CM ramp). The trim DAC has N0 = 32 always-on units on a reference of N0 + 16 units, so code 16 still gives (3/16) IREF and every step at the codes that the corners select is under 2 % of gm (doc/failures, trim step over 2 % at ff_cold). The output CM error at 3.6 V came from impact ionisation in the CMFB's output mirror, whose drain voltage a series diode now lowers (doc/failures, output common mode low at 3.6 V). The benches feed IREF through a PMOS mirror of kit devices on VDD, so that the reference cannot rise above a ramped supply.

The views stand as follows.

| View | woodgrain (top) | wg_input | wg_fcasc | wg_cmfb | wg_bias |
|---|---|---|---|---|---|
| Schematic | spice/woodgrain.spice, hand-written | xschem, from cells/wg_input.cir | xschem, with estimated wire loads | xschem, with estimated wire loads | xschem, with estimated wire loads |
| Layout | not drawn | layout/wg_input.tcl, 127.8 x 143.8 um | not drawn | not drawn | not drawn |
| DRC | - | clean (KLayout deck and Magic), run W5 | - | - | - |
| LVS | - | match, run W5 | - | - | - |
| Extracted simulation | every bench of woodgrain.toml, with the extracted wg_input | every bench of both configurations | - | - | - |
| Model | va/woodgrain.va, fitted at every corner by the model bench, model_agreement met against the transistors on the same CM ramp, so the model follows the ramped reading through the handover (run W5) | inside the top-level model | inside the top-level model | inside the top-level model | inside the top-level model |
| Datasheet | doc/datasheet.rst, from run W5 | its sections 4 to 8 | its sections 4 and 5 | its sections 4 and 5 | its sections 4 to 6 |

The layout of wg_input, drawn by `make layout-png`:

![layout of wg_input](doc/plots/wg_input_layout.png)

The crossing corners of the specification's ranges were run once with `make crossings` (started 2026-12-25 at 10:30, outside CI, on the design of run W3, before the gm control was rebuilt; they have not been rerun on this design). doc/crossings.rst records each result. Every row was met at every crossing except function_ocm at two of the fourteen, which stands in signoff/pending. The design failures met on the way, with their causes and fixes, are in doc/failures/, and the design review table is doc/design_review.rst.

## 4 Use

Each command does its own set-up (pip packages, the xschem start-up folder in HOME):

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the layout and runs every bench once at the typical corner without mismatch samples, printing each bench's figures and rows as it ends, then writes the results table (build/characterise/results.md) and lists the missed rows; it fails only when a bench did not run |
| `make test` | netlists the schematics, draws the layout, runs the pytest suite, then `signoff run` whole on every configuration in signoff/ (woodgrain.toml and wg_input.toml), writes the run's start, end and wall time to build/test/run.txt, and fails if any verdict is FAIL or ERROR |
| `make datasheet` | builds doc/datasheet.rst and its curves in doc/plots/ from the last whole run (RUN, default build/signoff/woodgrain, with build/test/run.txt), after running the model's long records on that run's tt parameters |
| `make model`, `make model-records` | compile va/woodgrain.va with OpenVAF into build/va/woodgrain.osdi; run gm against differential input up to the output current limit and a long THD record on the model alone, with the parameters of RUN's model runs at tt, into build/model-records/ |
| `make trim-map` | runs gm_code at tt and writes the trim procedure's map, wgmeas/trim_map.csv |
| `make layout` | runs layout/wg_input.tcl in Magic and writes build/layout/wg_input.gds |
| `make mismatch` | runs gm_cm in the 20 fixed-seed mismatch samples of each range at the typical corner |
| `make mismatch-yield` | runs gm_cm at tt in YIELD_SAMPLES (default 200) mismatch samples of each range, seeds 10001 on, outside CI, and writes the count within 15 %, the mean, the standard deviation and the worst to build/mismatch-yield/summary.csv |
| `make crossings` | runs the shortest bench of each block (input_gm, gm_cm, gmstep, gain, cmfb, func and startup) at the crossing corners of benches/crossings.toml, outside CI, and writes build/crossings/results.md |
| `make plots`, `make layout-png` | draw doc/plots/gm_cm_tt.png from the gm_cm runs of RUN and doc/plots/wg_input_layout.png from the layout |
| `make char` | repeats the unit-pair run that sets the tail ratio k |

A part is trimmed with one measurement: gm at code 16 with the input CM at VDD/2, then `python3 -m wgmeas.trim_code --range 1 --gm 93.2e-6`, which prints the code to apply (section 6 of the datasheet).

The code holds gm at its target only at the supply and temperature at which gm was measured. At a fixed code, gm moves with temperature and supply by much more than the trim's accuracy, so the code is found again where they change.

`.ci/run` installs what CI needs, calls `make test` and prints the verdict of each configuration. The IP has no logic beyond the static inverters of its digital pins, so it has no logic bench and no OpenROAD flow.

## 5 Files

| Path | Contents |
|---|---|
| cells/ | hand-written device lists of the four leaf cells, with the reasons for their sizes |
| xschem/ | the leaf schematics and symbols, typed out from cells/ by tools/cir2sch.py (do not edit) |
| spice/woodgrain.spice | the two top levels, hand-written, with the estimated wire loads between cells; the leaf netlists are built here by xschem |
| layout/ | the Magic Tcl script that draws wg_input |
| va/ | the Verilog-A model of woodgrain |
| benches/ | one ngspice deck a bench, the shared drivers and loads (fixture.spice, with IREF fed through a PMOS mirror of kit devices), the CM-sweep sampling shared by gm_cm, input_gm and the trim body (cm_samples.inc), the trim body, the model bench's decks and the long records in model/, the crossing configuration (crossings.toml) and the unit-pair run in char/ |
| wgmeas/ | measurement code: THD, gm extraction, the trim procedure and its map (trim_code.py, trim_map.csv), the trim and model command benches, the model fit and records, and the post-processing of the decks |
| signoff/ | the sign-off configurations (woodgrain.toml of kind models, wg_input.toml of kind analog), their locked limits and the list of open items |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet (generated) and its template, the design review table, the crossing results, one note a design failure in doc/failures/, and the plots in doc/plots/ |
| tools/ | tools/cir2sch.py, which types the schematics out of cells/, the datasheet builder, the trim-map generator, the crossing report, the plot and layout-picture scripts, and tools/sim_status.py, which tells a missed row from a bench that did not run in the table of a `signoff sim` |
