* gain: open-loop differential gain over input CM 0.2 V to VDD-0.2 V

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs
Vdd    vdd   0     {vdd}
Vcm    cms   0     {vdd/2}
Vid    vid   0     dc 0 ac 1
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vdd 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain

.control
set num_threads=1
save outp outn @m.xdut.xopen.xfc.xmc1p.msky130_fd_pr__pfet_g5v0d10v5[id]

* gain at 10 Hz at eleven CMs, each printed, so the lowest is judged
foreach frac 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  let cmnow = 0.2 + $frac*(vdd - 0.4)
  alter Vcm dc = $&cmnow
  ac lin 1 10 10
  let a0 = db(mag(v(outp) - v(outn)))
  let fold = 1e6*abs(@m.xdut.xopen.xfc.xmc1p.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "a0_db = $&a0"
  echo "fold_ua = $&fold"
end
.endc
.end
