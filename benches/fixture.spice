* ------------------------------------------------------------------
*  fixture.spice   bench drivers, reference and output loads
* ------------------------------------------------------------------
* Needs .param rng, code and the supply node vdd. Every pin is driven
* through 1 kOhm, and static pins follow the supply so that a ramped
* supply ramps them too.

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

* reference current, 10 uA with 10 MOhm
Iref   vdd   iref   10u
Rref   vdd   iref   10Meg

* loads: 2 pF MIM and the next cell on each output
XCLP   outp  0  sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCLN   outn  0  sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XNEXT  vdd 0 outp outn nextp nextn vcm irefn range t4 t3 t2 t1 t0  woodgrain
Irefn  vdd   irefn  10u
Rrefn  vdd   irefn  10Meg
Rnext  nextp nextn  1k
