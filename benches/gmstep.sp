* gmstep: gm settling after input-CM steps, and a step into the handover

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.param cmho=2.2 search=0
.csparam vdd={vdd}
.csparam rng={rng}

* A constant +5 mV differential input makes i(vsense) follow gm. With
* search = 1 the CM ramps from 1.2 V at 50 mV/us to find the handover.
* Otherwise it steps 0.3 V to VDD-0.3 V at 2 us and back at 12 us with 10 ns
* edges, then goes to 0.1 V below the handover at 22 us and steps into
* it at 32 us.
Vdd    vdd   0     {vdd}
Vstep  cstep 0     pwl(0 0.3 2u 0.3 2.01u {vdd-0.3} 12u {vdd-0.3} 12.01u 0.3 22u 0.3 22.01u {cmho-0.1} 32u {cmho-0.1} 32.01u {cmho})
Vramp  cramp 0     pwl(0 1.2 1u 1.2 {1u + (vdd-1.4)/50k} {vdd-0.2})
Estep  cms   cmid  cstep 0  {1-search}
Eramp  cmid  0     cramp 0  {search}
Vid    vid   0     5m
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* i(vsense) flows in a loop of capacitors and the 0 V source, where the
* trapezoidal rule rings point to point for microseconds after a 10 ns CM
* step (gm alternating 28 and 170 uS at tt, high range). Gear's method
* damps it; see the failure note on trapezoidal ringing.
.option method=gear

.control
set num_threads=1

* handover: where the unit-1 N and P pair currents are equal. They are
* read through their copies ICN and ICP in the fold stage's diodes,
* because wg_input is simulated from its extraction.
let tramp = 1u + (vdd - 1.4)/50k
alterparam search = 1
reset
save i(vsense) v(cms) @m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n $&tramp 0 10n
let balance = abs(@m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id]) - abs(@m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran t_handover when balance=0 cross=1
meas tran cm_handover find v(cms) at=t_handover
alterparam search = 0
alterparam cmho = $&cm_handover
reset
save i(vsense)

* gm(t) = 2 i(vsense) / 5 mV; final values at the end of each hold
tran 10n 42u 0 10n
let gmt = 2*i(vsense)/5m
meas tran gm_hi avg gmt from=11u to=12u
meas tran gm_lo avg gmt from=21u to=22u
meas tran gm_ho avg gmt from=41u to=42u

* Settling time is the last time after a step at which gm lies outside
* the 2 % band, or 0 when it never leaves the band.
let out_up = abs(gmt/gm_hi - 1) gt 0.02
let out_down = abs(gmt/gm_lo - 1) gt 0.02
let out_ho = abs(gmt/gm_ho - 1) gt 0.02
let late_up = (time - 2u)*out_up
let late_down = (time - 12u)*out_down
let late_ho = (time - 32u)*out_ho
meas tran t_up max late_up from=2u to=12u
meas tran t_down max late_down from=12u to=22u
meas tran t_ho max late_ho from=32u to=42u
let up = 1e6*t_up
let down = 1e6*t_down
let ho = 1e6*t_ho
echo "settle_us = $&up"
echo "settle_us = $&down"
echo "settle_ho_us = $&ho"
.endc
.end
