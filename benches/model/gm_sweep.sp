* ------------------------------------------------------------------
*  gm_sweep.sp   gm against input CM, one trim code
* ------------------------------------------------------------------
* The model command puts the corner's header, the cells (transistors or
* the Verilog-A model), .param code and .param probes in front of this
* text, so both see the same stimulus and loads. With probes = 1 the
* unit-1 pair currents are written too, read as three times their
* copies ICN and ICP in the fold stage's diodes, as in the gm_cm deck.

.include benches/fixture.spice
.csparam vdd={vdd}
.csparam probes={probes}

* CM ramp from 0.1 V at 50 mV/us after 1 us, the differential input
* toggling +/-5 mV every 0.5 us, as in the gm_cm deck
Vdd    vdd   0     {vdd}
Vcm    cms   0     pwl(0 0.1 1u 0.1 {1u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* Gear's method: at 100 ns steps the trapezoidal rule rings point to
* point in the loop of the output capacitors and the 0 V source.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if probes > 0
  save i(vsense) v(cms) @m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id]
  + @m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id]
else
  save i(vsense) v(cms)
end
let points = floor((vdd - 0.2)/0.05 + 0.5) + 2
let tstop = 1u + (points - 1)*1u + 0.1u
tran 100n $&tstop 0 100n

* These sweeps have no mismatch, so the output offset does not move with
* the CM, and each positive sample keeps the negative one that follows
* it, which is how the model fit reads a point.
let one_cm = 0
let sample_start = 0
let isample = i(vsense)
.include benches/cm_samples.inc
wrdata gm_sweep.dat vcm i_pos i_neg

* unit-1 pair currents in uA, sampled as the gm pairs are
if probes > 0
  setplot $tranplot
  let isample = 3e6*abs(@m.xdut.xopen.xfc.xmqn.msky130_fd_pr__pfet_g5v0d10v5[id])
.include benches/cm_samples.inc
  wrdata pair_n.dat vcm i_pos i_neg
  setplot $tranplot
  let isample = 3e6*abs(@m.xdut.xopen.xfc.xmqp0.msky130_fd_pr__pfet_g5v0d10v5[id])
.include benches/cm_samples.inc
  wrdata pair_p.dat vcm i_pos i_neg
end
.endc
.end
