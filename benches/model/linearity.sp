* ------------------------------------------------------------------
*  linearity.sp   output current against differential input, model
* ------------------------------------------------------------------
* The records command puts a model run's header, its card, the model
* wrapper and .param code in front of this text. Input CM at VDD/2.

.include benches/fixture.spice
.csparam vdd={vdd}

* supply and inputs
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     0
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vid 0 1 1m
let vid_v = v(vid)
let iout = 2*i(vsense)
wrdata linearity.dat vid_v iout
.endc
.end
