* input_gm: gm of the input stage alone against input common mode

.param rng=1
.param itail=1.875u
.csparam vdd={vdd}
.csparam rng={rng}

* supply and tail reference at code 16, (3/16) x 10 uA
Vdd    vdd   0     {vdd}
Itail  itail 0     {itail}

* range pins
Erh    rhs   0     vdd 0  {rng}
Erhb   rhbs  0     vdd 0  {1 - rng}
Rrh    rhs   rh    1k
Rrhb   rhbs  rhb   1k

* Inputs as in the gm_cm bench. The CM ramps at 50 mV/us while the
* differential input toggles +/-5 mV every 0.5 us.
Vcm    cms   0     pwl(0 0.1 1u 0.1 {1u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

* Pair drains at the fold nodes of the whole circuit. The fold stage biases
* its own cascodes, so DNP and DNN sit one source headroom (0.3 V) below VDD
* and DPP and DPN one sink headroom (0.25 V) above VSS. In the whole circuit
* at mid-supply CM they sat at VDD - 0.35 to VDD - 0.26 V and 0.21 to 0.30 V
* over the five corners in both ranges, spread by temperature rather than by
* VDD. Moving all four by 50 mV moves var_pct by less than 0.1 point at tt.
Vdnp   dnp   0     {vdd - 0.3}
Vdnn   dnn   0     {vdd - 0.3}
Vdpp   dpp   0     0.25
Vdpn   dpn   0     0.25

* pair-current copies into the fold stage's diodes
XMQN   icn   icn   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQP0  icp   icp   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

XDUT   vdd 0 inp inn itail rh rhb dnp dnn dpp dpn icn icp  wg_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cms) i(vdnp) i(vdnn) i(vdpp) i(vdpn)
let points = floor((vdd - 0.2)/0.05 + 0.5) + 2
let tstop = 1u + (points - 1)*1u + 0.1u
tran 10n $&tstop 0 10n

* Differential drain current, the part that the fold stage turns into
* I_OUTP - I_OUTN. More current into DNP and less out of DPP both raise it.
let isample = i(vdnn) - i(vdnp) + i(vdpn) - i(vdpp)
let one_cm = 1
let sample_start = 0
.include benches/cm_samples.inc
wrdata input_gm.dat vcm i_pos i_neg
echo "vdd = $&vdd" > meta.txt
echo "rng = $&rng" >> meta.txt
echo "dv = 0.01" >> meta.txt
.endc
.end
