* output-current THD, behavioural cell with a cubic term, three input CMs
* ------------------------------------------------------------------
*  thd.sp   output-current THD on the stand-in cell
* ------------------------------------------------------------------
.include wg_fake.sp
.param vdd=3.3 rng=1

VCM    cm   0    {vdd/2}
VID    vid  0    sin(0 0.05 100k)
EP     inp  cm   vid  0  0.5
EN     inn  cm   vid  0  -0.5
XDUT   inp  inn  outp outn  wg_fake  code=16 rng={rng} vdd={vdd} cubic=8
VSENSE outp outn 0
RCM    outn 0    1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "f0 = 100000" > meta.txt
echo "periods = 4" >> meta.txt
echo "labels = cm_lo,cm_mid,cm_hi" >> meta.txt

alter VCM dc = 0.3
tran 10n 60u 0 10n
wrdata thd_cm_lo.dat i(vsense)
alter VCM dc = 1.65
tran 10n 60u 0 10n
wrdata thd_cm_mid.dat i(vsense)
alter VCM dc = 3.0
tran 10n 60u 0 10n
wrdata thd_cm_hi.dat i(vsense)
.endc
.end
