..  ------------------------------------------------------------------
..  datasheet.in.rst   datasheet prose, filled in by tools/datasheet.py
..  ------------------------------------------------------------------

=========================
Woodgrain-span datasheet
=========================

1  Description
==============

Woodgrain-span is a fully differential transconductor for gm-C filters,
built from the SKY130 g5v0d10v5 devices. Its input common mode may lie
anywhere from 0 V to VDD. Complementary N and P input pairs fold into a
self-biased complementary folded cascode, and a square-root (translinear)
control sets the two tail currents so that the sum of the square roots of
the pair currents stays constant, which holds gm flat from rail to rail.
A differential-difference CMFB holds the output common mode at VCM.

The RANGE pin selects a gm of 25 uS or 100 uS by switching three of four
identical pair units and their fold slices on or off. A 5-bit binary DAC
scales the tail reference mirrored from IREF, and code 16 is the design
centre. The block has no clocked logic. Its digital pins drive static
inverters at VDD level.

The four leaf cells are wg_input (input pairs, gm control and power-up
switch), wg_fcasc (folded cascode), wg_cmfb (CMFB amplifier) and wg_bias
(reference, trim DAC and range switches), joined as shown below.

{{ diagram }}

Here gm is the differential transconductance
d(I_OUTP - I_OUTN)/d(V_INP - V_INN), with the output currents taken
positive out of the pins. An integrator with capacitance C on each output
has the time constant C/gm.

2  Pins
=======

The top-level subcircuit ``woodgrain`` has the pins below, in this order.

{{ pins }}

3  Operating conditions
=======================

Every figure of this datasheet was simulated under the bench conditions
of the table below. The trim code is 16 unless a row names the code that
the trim procedure picks.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - {{ supply }}, {{ typical_supply }} typical
   * - Temperature
     - {{ temperature }}
   * - IREF
     - 10 uA into the pin from a PMOS mirror on VDD, fed by a 10 uA bench source
   * - VCM
     - VDD/2
   * - Input common mode
     - 0 V to VDD, swept from 0.1 V to VDD-0.1 V by the gm benches
   * - Source impedance
     - 1 kOhm on INP, INN, VCM, RANGE and TRIM4 to TRIM0
   * - Load on each output
     - 2 pF of the PDK's MIM capacitor and the input of a second
       ``woodgrain``
   * - RANGE, TRIM4 to TRIM0
     - 0 V or VDD

Every row is judged at the corners below, which combine process,
supply and temperature with the resistor and capacitor corners.

{{ corners }}

4  Parameters
=============

Every figure of this section comes from {{ run }}, which ran the
pytest suite and both sign-off configurations in {{ wall }} of wall time.
The source column of the parameter table names the netlists that each
figure was simulated on, as follows.

{{ sources }}

Each row is defined below. Rows of the specification are locked, and the
project's own rows add cases that the specification does not name.

{{ definitions }}

The parameter table gives every row of the run in both ranges. Minimum and
maximum cover every value printed for the row at its corners, because a
bench may print one value for each input common mode or step. Typical is
the worst value at {{ typical }}. A mismatch row gives the spread of its
fixed-seed samples at {{ typical }}, marks the worst sample and counts the
samples over the limit. Stretch rows gate nothing, and a row marked as an
open item stands in the list of section 9.

{{ parameters }}

The mismatch yield was recorded once outside CI by ``make mismatch-yield``
of 2026-12-25 started at 17:33, at tt on the extracted wg_input of this
design, with YIELD_SAMPLES = 100, so seeds 10001 to 10100 in each range
(the 200-sample record has not been run). The table counts the samples
whose gm variation over input common mode is within the 15 % of
gm_flat_mismatch.

.. list-table::
   :header-rows: 1

   * - Range
     - Samples
     - Within 15 %
     - Mean (%)
     - Standard deviation (%)
     - Worst (%), seed
   * - 25 uS
     - 100
     - 100
     - 7.97
     - 1.28
     - 11.67, 10026
   * - 100 uS
     - 100
     - 100
     - 7.52
     - 1.18
     - 10.52, 10026

5  Curves
=========

{% if gm_cm %}
The curves of gm against input common mode at code 16 are shown below at
every corner. gm_flat, gm_flat_tt, gm_flat_stretch, trim_flat and
input_gm_flat, and the curves of gm against input common mode, are read
on a CM ramp of 50 mV/us with the input toggled by +/-5 mV every 0.5 us.
The gm control lags this ramp through the handover, so they read the
handover's dip and peak low and understate the static variation. The
understatement is largest at the cold corners in the high range, where
the static variation comes close to the limit.

{{ figure_gm_cm }}
{% else %}
The configuration of this run has no gm_cm bench, so no curve of gm
against input common mode is drawn.
{% endif %}

{% if gm_code %}
The curves of gm against trim code at mid-supply input common mode are
shown below at every corner.

{{ figure_gm_code }}
{% else %}
The configuration of this run has no gm_code bench, so no curve of gm
against trim code is drawn.
{% endif %}

{% if thd %}
THD was measured at three input common modes with 100 mVpp differential
input at 100 kHz. The points below give it at every corner.

{{ figure_thd }}
{% else %}
The configuration of this run has no thd bench, so no THD curve is drawn.
{% endif %}

6  Trim
=======

{% if gm_code %}
The trim procedure needs one measurement. The range is selected first,
the code is set to 16 and gm is measured at mid-supply input common mode
under the conditions of section 3, from the output current of a +/-5 mV
differential step. The code is then found with ::

   python3 -m wgmeas.trim_code --range R --gm G

where R is 0 (25 uS) or 1 (100 uS) and G is the measured gm in siemens.
The command prints the code alone, which is then applied to TRIM4 to
TRIM0 (TRIM4 is the most significant bit).

The procedure predicts gm at every code as the measured gm times the
ratio gm(code)/gm(16) of the map below and picks the code whose
prediction lies nearest the target. There is one map for each range, and
the same map serves every corner, because the corner of a part is not
known when it is trimmed. The map is held in {{ trim_map_path }}.

{{ trim_map }}

The code holds gm at its target only at the supply and temperature at
which gm was measured. At a fixed code, gm moves with temperature and
supply by much more than the trim's accuracy, so the code is found again
where they change.

The command refuses each of the following with a one-line error and exit
status 2:

- a gm that is not a positive finite number,
- a range other than 0 or 1,
- a gm whose code would lie outside 0 to 31, where the target lies
  beyond the gm predicted at code 0 or code 31 by more than half of the
  end step.

A missing or malformed map stops the command with exit status 1.
trim_error and trim_flat in section 4 give gm and its flatness at the
code that the procedure picks at each corner, and trim_step gives the gm
step there.
{% else %}
The one-measurement trim procedure and its gm_code bench are not part of
the configuration of this run. Section 9 gives their state.
{% endif %}

7  Model
========

{% if model %}
The Verilog-A model ``woodgrain`` has the pins of section 2. Its
differential output current is gm(vcm, rng, code) times the differential
input, limited smoothly at the largest output current of the transistors.
Each output has an output conductance, and the output common mode is held
at VCM. gm against input common mode is the sum of the P pair's and the N
pair's shares, each with a smooth handover, and the code enters through
the fixed DAC law I_T = (3/16) IREF (N0 + code)/(N0 + 16) with N0 = 32,
and the pair-law exponents are fitted. The analog block of {{ model_source }} follows.

{{ model_equations }}

The model bench fits the parameters at each corner and range from
transistor runs, then compares the model with the transistors over the
input common-mode sweep at codes 0, 16 and 31 (the row model_agreement).
model_agreement is judged against the transistors on the same CM ramp,
so the model follows the ramped reading through the handover.
The fitted parameters of the low range are given below.

{{ model_params_low }}

The fitted parameters of the high range are given below.

{{ model_params_high }}

{{ model_misses }} The comparison at {{ typical }} is shown below.

{{ figure_model }}

The long records are run on the model alone with the {{ typical }}
parameters. The first sweeps the differential input up to the output
current limit at mid-supply common mode. The table gives the input at
which gm has fallen by 1 % and by 10 % from its small-signal value.

{{ linearity }}

{{ figure_linearity }}

The second is a long THD record at 100 kHz with 100 mVpp differential
input at mid-supply common mode, with the harmonics given below. The
model's distortion comes from its smooth output-current limit alone and
is not fitted to the transistors, so the record gives the model's own
figure, which lies above the thd row of section 4.

{{ thd_record }}
{% else %}
The configuration of this run has no model bench, so this datasheet holds
no model parameters. Section 9 gives the state of the model.
{% endif %}

8  Layout
=========

The input stage wg_input is drawn by a Magic script and measures
{{ layout_size }} ({{ layout_area }}). {{ undrawn }} The picture below is
rendered from the layout.

{{ layout_figure }}

9  Open items
=============

The items below were open in ``signoff/pending`` when this datasheet was
built.

{{ open_items }}
