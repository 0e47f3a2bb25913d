* power: idle supply power from a transient, three input CMs

.include spice/woodgrain.spice
.include benches/fixture.spice
.param rng=1 code=16
.csparam vdd={vdd}
.csparam rng={rng}

* supply and inputs, the cell's own supply current through Vmeas
Vdd    vdd   0     {vdd}
Vmeas  vdd   vddut 0
Vcm    cms   0     {vdd/2}
Vid    vid   0     0
Ep     inps  cms   vid 0  0.5
En     inns  cms   vid 0  -0.5
Rp     inps  inp   1k
Rn     inns  inn   1k

XDUT   vddut 0 inp inn outp outn vcm iref range t4 t3 t2 t1 t0  woodgrain
Vsense outp  outn  0

.control
set num_threads=1
save i(vmeas) @m.xmref.msky130_fd_pr__pfet_g5v0d10v5[id]

* IREF, from the fixture's mirror, counts as supply current
foreach frac 0 0.5 1
  let cmnow = 0.3 + $frac*(vdd - 0.6)
  alter Vcm dc = $&cmnow
  tran 50n 10u 0 50n
  let isup = i(vmeas) + abs(@m.xmref.msky130_fd_pr__pfet_g5v0d10v5[id])
  meas tran iavg avg isup from=5u to=10u
  let p_mw = 1e3*vdd*iavg
  echo "p_mw = $&p_mw"
end
.endc
.end
