# gm read low on the CM ramp where the output offset moves

The CM-sweep benches (gm_cm, input_gm, the trim sweep and the model's transistor sweeps) ramp the input CM at 50 mV/us and toggle the differential input by +/-5 mV every 0.5 us. gm was taken from a positive sample and the negative sample 0.5 us later, so the two sat 25 mV of CM apart. A mismatched cell has an output offset current that changes across the handover, because the N and P pairs' own offsets hand over with their tail currents. That change, over 25 mV of CM, entered gm at 2.5 times its slope.

In 20 fixed-seed samples a range at tt on the rebuilt gm control (schematic wg_input, 2026-12-25), sample 6 of the low range read 20.0 uS at CM 2.17 V, 30.7 % of gm variation, while two operating points of the same sample at the same CM (+/-5 mV) gave 25.85 uS. Its offset current rose from -80 nA to +142 nA between CM 1.97 V and 2.27 V. Four of the 40 samples read over 15 %. The same raw samples, paired at one CM, give 0 of 40 over 15 % and a worst of 10.4 %. On the design of run W3 the pairing did not matter (15 and 16 of 40 over, worst 27.5 and 26.7 %), because its own N command error was larger.

Fix: benches/cm_samples.inc interpolates the negative current to the CM of each positive sample from the negative samples either side of it, linearly in CM, so both samples of a point belong to one CM. The first pair lies on the flat start of every ramp; the trim sweep now holds 0.1 V until 4 us so that this is true there too. tests/test_ngspice_decks.py runs the include on a current of 50 uS times V_id plus 2 uA per volt of CM and expects 100 uS at every point, where the old pairing reads 90 uS.
