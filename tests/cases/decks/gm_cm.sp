* gm over input CM, behavioural cell, high range, code 16
* ------------------------------------------------------------------
*  gm_cm.sp   gm over input CM on the stand-in cell
* ------------------------------------------------------------------
.include wg_fake.sp
.param vdd=3.3 rng=1

VCM    cm   0    {vdd/2}
VID    vid  0    0.005
EP     inp  cm   vid  0  0.5
EN     inn  cm   vid  0  -0.5
XDUT   inp  inn  outp outn  wg_fake  code=16 rng={rng} vdd={vdd}
VSENSE outp outn 0
RCM    outn 0    1k

* tight tolerances, the sweep otherwise stops one Newton step short
.options reltol=1e-7 abstol=1e-16

.control
set num_threads=1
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
wrdata gm_cm.dat vcm i_pos i_neg
echo "vdd = 3.3" > meta.txt
echo "rng = 1" >> meta.txt
.endc
.end
