* cmfb: CMFB loop gain and phase margin, Tian's method, three input CMs

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     0
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

* loop broken between CMO (x) and CMI (y)
XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0 cmx cmy  woodgrain_open
Vi     cmy   cmx   dc 0 ac 1
Ii     0     cmy   dc 0 ac 0

.control
set num_threads=1
save cmx cmy i(vi)

* The driving side is x, the loaded side y. With v(y) = v(x) + Vi and Ii
* into y, two runs give the return H, the source impedance Zo of x and
* the load Zi of y, so T = -H Zi/(Zi + Zo) holds both loadings.
foreach frac 0 0.5 1
  let cmnow = 0.3 + $frac*(vdd - 0.6)
  alter Vcm dc = $&cmnow
  alter Vi acmag = 1
  alter Ii acmag = 0
  ac dec 20 1k 1g
  set run1 = $curplot
  alter Vi acmag = 0
  alter Ii acmag = 1
  ac dec 20 1k 1g
  let vx1 = {$run1}.v(cmx)
  let vy1 = {$run1}.v(cmy)
  let ix1 = -{$run1}.i(vi)
  let vx2 = v(cmx)
  let ix2 = -i(vi)
  let h = (vx1*ix2 - ix1*vx2)/(vy1*ix2 - ix1*vx2)
  let zi = vy1/ix1
  let zo = vx2*(h - 1)/ix2
  let t = -h*zi/(zi + zo)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac f_cross when tmag=1 fall=1
  meas ac ph_cross find tph at=f_cross
  let pm = 180 + ph_cross
  let fmhz = f_cross/1e6
  let t0db = db(tmag[0])
  echo "pm_deg = $&pm"
  echo "f_cross_mhz = $&fmhz"
  echo "t0_db = $&t0db"
end
.endc
.end
