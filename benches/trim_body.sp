* ------------------------------------------------------------------
*  trim_body.sp   gm at mid-supply and over CM, one trim code
* ------------------------------------------------------------------
* The trim command puts the corner's header, the cells and .param code
* in front of this text.

.include spice/woodgrain.spice
.include benches/fixture.spice
.csparam vdd={vdd}

* The CM is held at VDD/2 for 2 us, then ramped from 0.1 V at 50 mV/us
* while the differential input toggles +/-5 mV every 0.5 us (a DC sweep
* needs gmin stepping at every point under the simulator's HSPICE mode).
Vdd    vdd   0     {vdd}
Vcm    cms   0     pwl(0 {vdd/2} 2u {vdd/2} 2.01u 0.1 3.5u 0.1 {3.5u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(cms)
let points = floor((vdd - 0.2)/0.05 + 0.5) + 3
let tstop = 3u + (points - 1)*1u + 1.1u
tran 10n $&tstop 0 10n

* mid-supply pair, late in the second microsecond
meas tran ipmid find i(vsense) at=1.48u
meas tran inmid find i(vsense) at=1.98u
echo "i_pos_mid = $&ipmid"
echo "i_neg_mid = $&inmid"

* one pair of samples a microsecond over the ramp
let vcm_k = vector(points)
let ipos_k = vector(points)
let ineg_k = vector(points)
let k = 0
while k < points
  let tp = 3u + 1u*k + 0.48u
  let tn = 3u + 1u*k + 0.98u
  meas tran ipk find i(vsense) at=$&tp
  meas tran ink find i(vsense) at=$&tn
  meas tran cmk find v(cms) at=$&tp
  let ipos_k[k] = ipk
  let ineg_k[k] = ink
  let vcm_k[k] = cmk
  let k = k + 1
end
set tranplot = $curplot
setplot new
let cm = {$tranplot}.vcm_k
let vcm = cm
let i_pos = {$tranplot}.ipos_k
let i_neg = {$tranplot}.ineg_k
setscale cm
wrdata gm_sweep.dat vcm i_pos i_neg
.endc
.end
