* ------------------------------------------------------------------
*  trim_body.sp   gm at mid-supply and over CM, one trim code
* ------------------------------------------------------------------
* The trim command puts the corner's header, the cells, .param code and
* .param sweep in front of this text. The run at code 16 has sweep = 0
* and stops after the mid-supply pair. The code that the trim procedure
* returns is run with sweep = 1, which adds its CM sweep.

.include spice/woodgrain.spice
.include benches/fixture.spice
.csparam vdd={vdd}
.csparam sweep={sweep}

* The CM is held at VDD/2 for 2 us, then at 0.1 V until 4 us and ramped
* at 50 mV/us while the differential input toggles +/-5 mV every 0.5 us
* (a DC sweep needs gmin stepping at every point under the simulator's
* HSPICE mode). The first sample pair of the sweep (3.48 and 3.98 us)
* lies on the flat part, as in the gm_cm deck.
Vdd    vdd   0     {vdd}
Vcm    cms   0     pwl(0 {vdd/2} 2u {vdd/2} 2.01u 0.1 4u 0.1 {4u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* Gear's method, as in the gm_cm deck: at 100 ns steps the trapezoidal
* rule rings point to point in the loop of the output capacitors.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(cms)
let points = floor((vdd - 0.2)/0.05 + 0.5) + 3
let tstop = 2u
if sweep > 0
  let tstop = 3u + (points - 1)*1u + 1.1u
end
tran 100n $&tstop 0 100n

* mid-supply pair, late in the second microsecond
meas tran ipmid find i(vsense) at=1.48u
meas tran inmid find i(vsense) at=1.98u
echo "i_pos_mid = $&ipmid"
echo "i_neg_mid = $&inmid"

* CM sweep from 3 us
if sweep > 0
  let one_cm = 1
let sample_start = 3u
  let isample = i(vsense)
.include benches/cm_samples.inc
  wrdata gm_sweep.dat vcm i_pos i_neg
end
.endc
.end
