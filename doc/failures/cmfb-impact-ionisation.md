# Output common mode low at 3.6 V

function_ocm was missed at both fast corners in run W2 (the whole sign-off of 2026-12-25 started at 07:15): the output CM sat 40.8 and 46.5 mV (low and high range) below VCM at ff_cold and 63.4 and 75.9 mV at ff_hot, against 30 mV. The crossings missed it at every 3.6 V corner, up to 54.2 mV at ss and -40 C, so the error followed the supply more than the process.

An operating point at ff_hot in the high range, with the input at VDD/2 and no signal, gave the cause. The DDA output mirror XMX1 sees 2.75 V from source to drain, because CMO sits one NMOS diode above ground. Its impact-ionisation current (0.42 uA at ff_hot, 0.09 uA at tt, the isub of the device model) leaves the drain together with the channel current, so the diode XMO receives 2.33 uA while XMX1 conducts 1.91 uA. The CMFB sinks need that 2.33 uA in XMO, so the DDA had to run its OUTP and OUTN side at 1.81 uA and its VCM side at 3.19 uA out of 5 uA, which is 76 mV of input.

Fix: a diode-connected PMOS (XMX2, W = 2 um, L = 2 um, body on its source) now sits between XMX1 and CMO. It shifts the XMX1 drain up by one gate-source voltage, so XMX1 sees about 1.3 V, and the mirror pair XMX0 and XMX1 also sees more equal drain voltages. The function bench then gives 22.2 mV at ff_hot in the high range and at most 15.1 mV elsewhere, cmfb_pm is at least 74.2 degrees, startup_ocm at most 2.63 us and dc_gain at least 64.9 dB (`signoff sim` runs of func, cmfb, startup and gain at every corner, 2026-12-25, wg_input extracted, DAC with N0 = 27).

The crossings after the fix (`make crossings` of 2026-12-25 started at 10:30, with the final DAC) still miss function_ocm at two corners outside the specification's range, both in the high range: 34.4 mV at ss, -40 C, 3.6 V and 35.2 mV at fs, -40 C, 3.0 V. At the first the fold stage needs 3.8 uA from the unit-1 CMFB sink (4.7 uA at tt), and at the second the DDA tails deliver 4.4 uA of their 5 uA at 0.46 V of drain voltage. Two changes were tried at these crossings (`signoff sim` of func, with N0 = 28 in the DAC at the time) and not kept, because each mended one crossing and moved the other: DDA tails of W = 8 um, L = 4 um (14.7 and 46.8 mV), and the CMFB share of units 2 to 4 raised from 0.3 to 0.5 I_C together with those tails (13.8 and 29.6 mV, with cmfb_pm falling from 74.2 to 67.4 degrees at ff_cold). The two crossings stay listed as open.
