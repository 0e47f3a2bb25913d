* gm against trim code, behavioural cell
* ------------------------------------------------------------------
*  gm_code.sp   gm against code on the stand-in cell
* ------------------------------------------------------------------
.include wg_fake.sp
.param vdd=3.3 rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

VCM    cm   0    {vdd/2}
VID    vid  0    pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
EP     inp  cm   vid  0  0.5
EN     inn  cm   vid  0  -0.5
XDUT   inp  inn  outp outn  wg_fake  code={code} rng={rng} vdd={vdd}
VSENSE outp outn 0
RCM    outn 0    1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vdd = $&vdd" > meta.txt
echo "rng = $&rng" >> meta.txt
echo "dv = 0.01" >> meta.txt

* The save list is given after each reset, which clears it, as in the
* project's deck.
let ipos_all = vector(32)
let ineg_all = vector(32)
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code_now
  reset
  save i(vsense)
  tran 100n 2u 0 100n
  meas tran ipmid find i(vsense) at=1.48u
  meas tran inmid find i(vsense) at=1.98u
  set tranplot = $curplot
  setplot const
  let ipos_all[$code_now] = {$tranplot}.ipmid
  let ineg_all[$code_now] = {$tranplot}.inmid
  destroy $tranplot
end

setplot new
let code = vector(32)
let i_pos = const.ipos_all
let i_neg = const.ineg_all
setscale code
wrdata gm_code.dat i_pos i_neg
.endc
.end
