* ------------------------------------------------------------------
*  output.sp   output conductance, CM hold and current limit
* ------------------------------------------------------------------
* The model command puts the corner's header, the cells and .param code
* in front of this text. Input CM stays at VDD/2 throughout. IREF's pin
* current is the drain current of the fixture's mirror output XMREF.

.include benches/fixture.spice
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     pwl(0 0 4u 0 4.01u 0.6 5u 0.6 5.01u -0.6 6u -0.6 6.01u 0)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

* The output pair is forced to +/-50 mV differential from 2 us to 4 us,
* then common-mode current is pushed into both outputs from 7 us.
XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  pwl(0 0 2u 0 2.01u 50m 3u 50m 3.01u -50m 4u -50m 4.01u 0)
Icmp   0     outp  pwl(0 0 7u 0 7.01u {0.25u*(1 + 3*rng)})
Icmn   0     outn  pwl(0 0 7u 0 7.01u {0.25u*(1 + 3*rng)})

.option method=gear

.control
set num_threads=1
save i(vsense) v(outp) v(outn) v(vcm) v(iref) @m.xmref.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 8u 0 100n

* late in each microsecond
let icm = 0.25u*(1 + 3*rng)
meas tran i_idle   find i(vsense) at=1.9u
meas tran i_vs_pos find i(vsense) at=2.9u
meas tran i_vs_neg find i(vsense) at=3.9u
meas tran i_id_pos find i(vsense) at=4.9u
meas tran i_id_neg find i(vsense) at=5.9u
meas tran ocm_idle find v(outp)   at=1.9u
meas tran ocm_push find v(outp)   at=7.9u
meas tran vcm_pin  find v(vcm)    at=1.9u
meas tran v_iref   find v(iref)   at=1.9u
meas tran i_ref    find @m.xmref.msky130_fd_pr__pfet_g5v0d10v5[id] at=1.9u
let i_pin = abs(i_ref)
echo "i_idle = $&i_idle"
echo "i_vs_pos = $&i_vs_pos"
echo "i_vs_neg = $&i_vs_neg"
echo "i_id_pos = $&i_id_pos"
echo "i_id_neg = $&i_id_neg"
echo "ocm_idle = $&ocm_idle"
echo "ocm_push = $&ocm_push"
echo "vcm_pin = $&vcm_pin"
echo "i_cm = $&icm"
echo "v_iref = $&v_iref"
echo "i_pin = $&i_pin"
.endc
.end
