* thd: output-current distortion at 100 mVpp, 100 kHz, three input CMs

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs, 50 mV peak differential
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     sin(0 50m 100k)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

* Gear's method at a 50 ns maximum step. The trapezoidal rule at such a
* step rings point to point in the loop of the output capacitors partway
* through a run, and then shrinks its own step below the old 20 ns.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)

* Two periods settle the outputs, four are analysed, at 200 points a
* period or more.
let cmlo = 0.3
let cmmid = vdd/2
let cmhi = vdd - 0.3

alter Vcm dc = $&cmlo
tran 50n 60u 0 50n
wrdata thd_cm_lo.dat i(vsense)
alter Vcm dc = $&cmmid
tran 50n 60u 0 50n
wrdata thd_cm_mid.dat i(vsense)
alter Vcm dc = $&cmhi
tran 50n 60u 0 50n
wrdata thd_cm_hi.dat i(vsense)

echo "f0 = 100000" > meta.txt
echo "periods = 4" >> meta.txt
echo "labels = cm_lo,cm_mid,cm_hi" >> meta.txt
echo "rng = $&rng" >> meta.txt
.endc
.end
