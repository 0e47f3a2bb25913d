* startup: 1 us supply ramp from 0 V, input CM at each rail

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.param cmstart=0
.param opmode=0 cmop=0 vidop=5m
.csparam vdd={vdd}
.csparam rng={rng}

* Supply ramps in 1 us. With opmode = 1 the sources start at their
* settled values, with the input CM at cmop, for operating points. The
* input CM starts at cmstart (a share of VDD), moves to VDD/2 at 10 us
* and to VDD-0.3 V at 20 us. The differential input steps +5 mV, -5 mV
* at each CM for gm.
Vdd    vdd   0     pwl(0 {opmode*vdd} 1u {vdd})
Vcm    cms   0     pwl(0 {opmode*cmop} 1u {cmstart*vdd} 10u {cmstart*vdd} 10.1u {vdd/2} 20u {vdd/2} 20.1u {vdd-0.3})
Vid    vid   0     pwl(0 {opmode*vidop} 1u 0 13u 0 13.01u 5m 16u 5m 16.01u -5m 19u -5m 19.01u 0 23u 0 23.01u 5m 26u 5m 26.01u -5m 29u -5m)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* Gear's method lets the step grow to 50 ns in the flat stretches. The
* trapezoidal rule holds it near 8 ns there at any limit, because
* point-to-point ripple in the loop of the output capacitors keeps its
* error estimate up.
.option method=gear

.control
set num_threads=1
save i(vsense) outp vcm

* The supply is kept as a number, because after a transient the name vdd
* reads the node's waveform.
set supply = "$&vdd"

* Power-up at VDD/2 first, the reference of gm at VDD/2, then at
* each rail, then (run 2) at VDD with the fixture's bench reference
* current starting 5 us after the supply. Settling is searched from
* tstart, the ramp end or the arrival of IREF. settle_us counts from the
* start of the ramp and late_settle_us from the arrival of IREF.
foreach run 0.5 0 1 2
  if $run = 2
    set share = 1
    set tstart = 5u
  else
    set share = $run
    set tstart = 1u
  end

  * final output CM, operating point at the run's input CM
  let cmnow = $share*$supply
  alterparam cmstart = $share
  alterparam cmop = $&cmnow
  alterparam opmode = 1
  alterparam vidop = 0
  alterparam lateref = 0
  reset
  op
  let ocm_now = v(outp)
  set ocm_final = "$&ocm_now"

  * power-up
  alterparam opmode = 0
  alterparam vidop = 5m
  if $run = 2
    alterparam lateref = 1
  end
  reset
  tran 50n 30u 0 50n uic

  * Settling ends where the output last enters the 1 % band between
  * tstart and 10 us, where the input CM moves, or at tstart when it never
  * leaves the band. entering holds every sample before the last one
  * outside at 1, so its only fall is that entry. An output still outside
  * at 10 us gives no fall, and the failed measure fails the run.
  let err = abs(v(outp) - $ocm_final) - 0.01*$ocm_final
  let outside = time*(err gt 0)
  meas tran t_outside max outside from=$tstart to=10u
  if t_outside > 0
    let entering = err + (time lt t_outside)*(1 - err)
    meas tran t_entry when entering=0 fall=1 from=0 to=10u
    let t_settled = t_entry
  else
    let t_settled = $tstart
  end

  meas tran ip_mid avg i(vsense) from=15u to=16u
  meas tran in_mid avg i(vsense) from=18u to=19u
  meas tran ip_top avg i(vsense) from=25u to=26u
  meas tran in_top avg i(vsense) from=28u to=29u
  meas tran vcm_end avg v(vcm) from=28u to=29u
  meas tran ocm_end avg v(outp) from=28u to=29u
  let gm_mid = 2*(ip_mid - in_mid)/10m
  let gm_top = 2*(ip_top - in_top)/10m
  let ocm_off = 1e3*abs(ocm_end - vcm_end)
  echo "ocm_vcm_mv = $&ocm_off"
  if $run = 0.5
    set gm_ref = "$&gm_mid"
  else
    let dev = 100*abs(gm_mid/$gm_ref - 1)
    if $run = 2
      let late_settle = 1e6*(t_settled - 5u)
      echo "late_settle_us = $&late_settle"
      echo "late_gm_dev_pct = $&dev"
      set gm_top_late = "$&gm_top"
      set ocm_late = "$&ocm_end"
    else
      let settle = 1e6*t_settled
      echo "settle_us = $&settle"
      echo "gm_dev_pct = $&dev"
    end
  end
  if $run = 0
    set gm_top_low = "$&gm_top"
    set ocm_low = "$&ocm_end"
  end
  if $run = 1
    set gm_top_high = "$&gm_top"
    set ocm_high = "$&ocm_end"
  end
end

* operating point at VDD-0.3 V, the reference near the top
let cmtop = $supply - 0.3
alterparam cmop = $&cmtop
alterparam lateref = 0
alterparam opmode = 1
alterparam vidop = 5m
reset
op
let ip_op = i(vsense)
let ocm_op = v(outp)
set ip_op = "$&ip_op"
set ocm_op = "$&ocm_op"
alterparam vidop = -5m
reset
op
let gm_op = 2*($ip_op - i(vsense))/10m
let dev_low = 100*abs($gm_top_low/gm_op - 1)
let dev_high = 100*abs($gm_top_high/gm_op - 1)
let dev_late = 100*abs($gm_top_late/gm_op - 1)
let off_low = 1e3*abs($ocm_low - $ocm_op)
let off_high = 1e3*abs($ocm_high - $ocm_op)
echo "gm_top_dev_pct = $&dev_low"
echo "gm_top_dev_pct = $&dev_high"
echo "late_gm_dev_pct = $&dev_late"
echo "ocm_op_dev_mv = $&off_low"
echo "ocm_op_dev_mv = $&off_high"
.endc
.end
