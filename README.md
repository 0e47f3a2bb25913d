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

RESULTS_TABLE

## 4 Use

Two commands do everything, each with its own set-up (pip packages, the xschem start-up folder in HOME):

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs every bench once at the typical corner, then prints the results table (build/characterise/results.md) |
| `make test` | netlists the schematics, runs the pytest suite, then `signoff run signoff/woodgrain.toml` whole |

`make char` repeats the unit-pair run that sets the tail ratio k. `.ci/run` installs what CI needs and calls `make test`.

WALL_TIME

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
| doc/ | the design review table and one note a design failure in doc/failures/ |
