* unit_pair_gm: gm against tail current of one N and one P unit pair

* Sets the rail-to-handover current ratio k. Run by make char, which
* sets NGSPICE_INPUT_DIR to the kit's combined models under PDK_ROOT.
.lib sky130.lib.spice tt
.param wpair=7 wnpair=2.6 lpair=2

Vdd    vdd   0     3.3

* P pair, drains at the bottom fold level
Vip    gp1   0     0.8
Vin    gp2   0     0.8
Itp    vdd   sp    1u
Vd1    dp1   0     0.4
Vd2    dp2   0     0.4
XP1    dp1   gp1   sp  sp  sky130_fd_pr__pfet_g5v0d10v5 W={wpair}  L={lpair}
XP2    dp2   gp2   sp  sp  sky130_fd_pr__pfet_g5v0d10v5 W={wpair}  L={lpair}

* N pair, drains at the top fold level
Vnp    gn1   0     2.5
Vnn    gn2   0     2.5
Itn    sn    0     1u
Vd3    vdd   dn1   0.4
Vd4    vdd   dn2   0.4
XN1    dn1   gn1   sn  sn  sky130_fd_pr__nfet_g5v0d10v5 W={wnpair} L={lpair}
XN2    dn2   gn2   sn  sn  sky130_fd_pr__nfet_g5v0d10v5 W={wnpair} L={lpair}

.control
set num_threads=1

* gm = d(I1 - I2)/dVid of each pair at tail currents around I_T and k I_T
foreach itail 1.875u 4.5u 5u 5.25u 5.5u 5.625u 6u
  alter Itp dc = $itail
  alter Itn dc = $itail
  dc Vip 0.799 0.801 0.002
  let a = i(Vd1) - i(Vd2)
  let gmp = 1e6*abs(a[1] - a[0])/2m
  echo "itail = $itail  gm_p_us = $&gmp"
  dc Vnp 2.499 2.501 0.002
  let b = i(Vd3) - i(Vd4)
  let gmn = 1e6*abs(b[1] - b[0])/2m
  echo "itail = $itail  gm_n_us = $&gmn"
end
.endc
.end
