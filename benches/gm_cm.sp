* gm_cm: gm against input common mode

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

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
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) v(cms)
+ @m.xdut.xopen.xin.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xopen.xin.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xopen.xin.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xopen.xin.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let vstop = vdd - 0.1
let vmid = vdd/2
let vhigh = vdd - 0.1

* sweep at +5 mV, with the unit-1 pair currents
dc Vcm 0.1 $&vstop 0.05
let i_pos = i(vsense)
set sweep_pos = $curplot
let in_ua = 1e6*(@m.xdut.xopen.xin.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xopen.xin.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[id])
let ip_ua = 1e6*abs(@m.xdut.xopen.xin.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xopen.xin.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[id])
meas dc tail_n_ua_cm0p1  find in_ua at=0.1
meas dc tail_p_ua_cm0p1  find ip_ua at=0.1
meas dc tail_n_ua_cm1p0  find in_ua at=1.0
meas dc tail_p_ua_cm1p0  find ip_ua at=1.0
meas dc tail_n_ua_cmmid  find in_ua at=$&vmid
meas dc tail_p_ua_cmmid  find ip_ua at=$&vmid
meas dc tail_n_ua_cm2p2  find in_ua at=2.2
meas dc tail_p_ua_cm2p2  find ip_ua at=2.2
meas dc tail_n_ua_cmtop  find in_ua at=$&vhigh
meas dc tail_p_ua_cmtop  find ip_ua at=$&vhigh

* sweep at -5 mV
alter Vid dc = -5m
dc Vcm 0.1 $&vstop 0.05
let vcm = v(cms)
let i_pos = {$sweep_pos}.i_pos
let i_neg = i(vsense)
wrdata gm_cm.dat vcm i_pos i_neg
echo "vdd = $&vdd" > meta.txt
echo "rng = $&rng" >> meta.txt
echo "dv = 0.01" >> meta.txt
.endc
.end
