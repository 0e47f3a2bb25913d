* gm_cm: gm against input common mode

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* Supply and inputs. A DC sweep of this circuit needs gmin stepping at
* every point under the simulator's HSPICE mode, so the CM is ramped in
* a transient at 50 mV/us while the differential input toggles +/-5 mV
* every 0.5 us. The gm control lags this ramp through the handover, so
* the samples there read the handover's dip and peak below their static
* values.
Vdd    vdd   0     {vdd}
Vcm    cms   0     pwl(0 0.1 1u 0.1 {1u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* The step grows to 100 ns between the toggles, whose edges are
* breakpoints. i(vsense) flows in a loop of capacitors and the 0 V source,
* where the trapezoidal rule rings point to point at such steps (+/-40 nA
* on 250 nA at tt, high range), so Gear's method integrates.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) v(cms)
+ @m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id]
let points = floor((vdd - 0.2)/0.05 + 0.5) + 2
let tstop = 1u + (points - 1)*1u + 0.1u
tran 100n $&tstop 0 100n

* unit-1 pair currents against CM
* wg_input is simulated from its extraction, where devices are renumbered,
* so the pair currents are read as three times their copies ICN and ICP
* in the fold stage's diodes.
let in_ua = 3e6*abs(@m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_ua = 3e6*abs(@m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id])
let cmlist = vector(5)
let cmlist[0] = 0.1
let cmlist[1] = 1.0
let cmlist[2] = vdd/2
let cmlist[3] = 2.2
let cmlist[4] = vdd - 0.1
foreach index 0 1 2 3 4
  let cmnow = cmlist[$index]
  let t_at = 1u + (cmnow - 0.1)/50k
  meas tran tail_n find in_ua at=$&t_at
  meas tran tail_p find ip_ua at=$&t_at
  echo "tail_n_ua_$index = $&tail_n"
  echo "tail_p_ua_$index = $&tail_p"
end
echo "tail currents 0 to 4 at CM 0.1 V, 1.0 V, VDD/2, 2.2 V, VDD-0.1 V"

let one_cm = 1
let sample_start = 0
let isample = i(vsense)
.include benches/cm_samples.inc
wrdata gm_cm.dat vcm i_pos i_neg
echo "vdd = $&vdd" > meta.txt
echo "rng = $&rng" >> meta.txt
echo "dv = 0.01" >> meta.txt
.endc
.end
