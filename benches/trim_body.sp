* ------------------------------------------------------------------
*  trim_body.sp   gm at mid-supply and over CM, one trim code
* ------------------------------------------------------------------
* The trim command puts the corner's header, the cells and .param code
* in front of this text.

.include spice/woodgrain.spice
.include benches/fixture.spice
.csparam vdd={vdd}

* supply and inputs
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     5m
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(cms)
let vstop = vdd - 0.1

let vmid = vdd/2

* Sweeps at +5 mV and -5 mV. An op ahead of them would leave every
* sweep point to gmin stepping, so the mid-supply pair is read from
* the sweeps.
dc Vcm 0.1 $&vstop 0.05
let i_pos = i(vsense)
meas dc i_pos_mid find i_pos at=$&vmid
echo "i_pos_mid = $&i_pos_mid"
set sweep_pos = $curplot
alter Vid dc = -5m
dc Vcm 0.1 $&vstop 0.05
let vcm = v(cms)
let i_neg = i(vsense)
meas dc i_neg_mid find i_neg at=$&vmid
echo "i_neg_mid = $&i_neg_mid"
let i_pos = {$sweep_pos}.i_pos
wrdata gm_sweep.dat vcm i_pos i_neg
.endc
.end
