* gm_code: gm at mid-supply input CM against trim code 0 to 31

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* Supply and inputs as in the trim body: CM at VDD/2 and the
* differential input toggled +/-5 mV every 0.5 us.
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* Gear's method, as in the gm_cm deck
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vdd = $&vdd" > meta.txt
echo "rng = $&rng" >> meta.txt
echo "dv = 0.01" >> meta.txt

* one short transient a code
* alterparam and reset rebuild the circuit with the new code, and a
* mismatch sample keeps its draw across them. The rebuild also clears
* the save list, so it is given again for each code.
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

* pair table
setplot new
let code = vector(32)
let i_pos = const.ipos_all
let i_neg = const.ineg_all
setscale code
wrdata gm_code.dat i_pos i_neg
.endc
.end
