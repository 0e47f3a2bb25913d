* transient gm and output CM, behavioural cell, low range, code 16
* ------------------------------------------------------------------
*  func.sp   transient gm on the stand-in cell
* ------------------------------------------------------------------
.include wg_fake.sp
.param vdd=3.3 rng=0 vcm=1.2

VCM    cm   0    {vcm}
VID    vid  0    sin(0 0.05 100k)
EP     inp  cm   vid  0  0.5
EN     inn  cm   vid  0  -0.5
XDUT   inp  inn  outp outn  wg_fake  code=16 rng={rng} vdd={vdd}
VSENSE outp outn 0
RCM    outn ref  1k
VREF   ref  0    sin({vcm} 1m 200k)
BOCM   ocm  0    V = (v(outp) + v(outn)) / 2

.control
set num_threads=1
tran 10n 60u 0 10n
set wr_singlescale
set wr_vecnames
wrdata func.dat v(vid) i(vsense) v(ocm)
echo "rng = 0" > meta.txt
echo "f0 = 100000" >> meta.txt
echo "periods = 4" >> meta.txt
echo "vcm = 1.2" >> meta.txt
.endc
.end
