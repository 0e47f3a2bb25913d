* ------------------------------------------------------------------
*  body.sp   trim body for the stand-in cell
* ------------------------------------------------------------------

VDD    vdd  0    {vdd}
VCM    cm   0    {vdd/2}
VID    vid  0    0.005
EP     inp  cm   vid  0  0.5
EN     inn  cm   vid  0  -0.5
XDUT   inp  inn  outp outn  wg_fake  code={code} rng={rng} vdd={vdd}
VSENSE outp outn 0
RCM    outn 0    1k

* tight tolerances, the sweep otherwise stops one Newton step short
.options reltol=1e-7 abstol=1e-16
.csparam sweep={sweep}

.control
op
let i_pos_mid = i(vsense)
print i_pos_mid
alter VID dc = -0.005
op
let i_neg_mid = i(vsense)
print i_neg_mid

* sweeps at +5 mV and -5 mV, at the picked code only
if sweep > 0
  alter VID dc = 0.005
  dc VCM 0.1 3.2 0.05
  let i_pos = i(vsense)
  set sweep_pos = $curplot
  alter VID dc = -0.005
  dc VCM 0.1 3.2 0.05
  let vcm = v(cm)
  let i_neg = i(vsense)
  let i_pos = {$sweep_pos}.i_pos
  set wr_singlescale
  set wr_vecnames
  wrdata gm_sweep.dat vcm i_pos i_neg
end
.endc
.end
