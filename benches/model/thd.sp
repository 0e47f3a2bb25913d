* ------------------------------------------------------------------
*  thd.sp   long output-current spectrum at 100 kHz, model
* ------------------------------------------------------------------
* The records command puts a model run's header, its card, the model
* wrapper and .param code in front of this text. 100 mVpp differential
* at VDD/2, two periods to settle and fifty analysed.

.include benches/fixture.spice
.csparam vdd={vdd}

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

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)
tran 20n 520u 0 20n
wrdata thd.dat i(vsense)
echo "f0 = 100000" > meta.txt
echo "periods = 50" >> meta.txt
.endc
.end
