* ------------------------------------------------------------------
*  fixture.spice   bench drivers, reference and output loads
* ------------------------------------------------------------------
* Needs .param rng, code and the supply node vdd. Every pin is driven
* through 1 kOhm, and static pins follow the supply so that a ramped
* supply ramps them too. IREF and the next cell's IREF come from a PMOS
* mirror on vdd, so the reference never rises above a ramped supply.

* range and trim pins
Erng   rngs  0  vdd 0  {rng}
Et4    t4s   0  vdd 0  {floor(code/16)}
Et3    t3s   0  vdd 0  {floor(code/8)  - 2*floor(code/16)}
Et2    t2s   0  vdd 0  {floor(code/4)  - 2*floor(code/8)}
Et1    t1s   0  vdd 0  {floor(code/2)  - 2*floor(code/4)}
Et0    t0s   0  vdd 0  {code           - 2*floor(code/2)}
Rrng   rngs  range  1k
Rt4    t4s   t4     1k
Rt3    t3s   t3     1k
Rt2    t2s   t2     1k
Rt1    t1s   t1     1k
Rt0    t0s   t0     1k

* output common-mode reference
Evcm   vcms  0  vdd 0  0.5
Rvcm   vcms  vcm    1k

* reference current, 10 uA through a PMOS mirror
* With lateref = 1 the bench current starts at 5 us, with a 10 ns edge.
* Rmd holds the diode's drain 0.56 V above its gate, near the IREF pins
* (about 2.2 V) where the drains of the outputs sit. The ratio then stays
* within 0.71 % at every corner, against 1.38 % at ss_cold without Rmd.
.param lateref=0
Iref   pref    0      pwl(0 {10u - 10u*lateref} 5u {10u - 10u*lateref} 5.01u 10u)
Rmd    pdiode  pref   56k
XMREFD pdiode  pref   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 L=10 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMREF  iref    pref   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 L=10 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMREFN irefn   pref   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 L=10 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* loads: 2 pF MIM and the next cell on each output
XCLP   outp  0  sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCLN   outn  0  sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XNEXT  vdd 0 outp outn nextp nextn vcm irefn range t4 t3 t2 t1 t0  woodgrain
Rnext  nextp nextn  1k
