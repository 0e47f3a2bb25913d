* func: whole circuit in transient at mid code, gm from the fundamental

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs, 10 mV peak differential at VDD/2
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     sin(0 10m 100k)
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0
Eocm   ocm   0     outp 0  1

* Gear's method at a 50 ns maximum step. Under the trapezoidal rule at
* 20 ns, v(outp) rang point to point by 0.4 mV peak to peak (tt, high
* range), which ocm_err_mv read as output-CM error.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vid) i(vsense) v(ocm)

* two periods settle, four are analysed
tran 50n 60u 0 50n
wrdata func.dat v(vid) i(vsense) v(ocm)

let vmid = vdd/2
echo "rng = $&rng" > meta.txt
echo "f0 = 100000" >> meta.txt
echo "periods = 4" >> meta.txt
echo "vcm = $&vmid" >> meta.txt
.endc
.end
