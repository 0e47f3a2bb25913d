* ------------------------------------------------------------------
*  wg_fake.sp   behavioural transconductor with a trim code
* ------------------------------------------------------------------
.subckt wg_fake INP INN OUTP OUTN code=16 rng=1 vdd=3.3 cubic=0

* half the differential current leaves OUTP, half enters OUTN
* ** takes the magnitude of its base in ngspice, so the cube is a product
B1  OUTN OUTP  I = {(25u + 75u*rng) * (0.63 + 0.024*code) / 2}
+                  * (v(INP,INN) + {cubic} * (v(INP) + v(INN)) / {vdd}
+                     * v(INP,INN) * v(INP,INN) * v(INP,INN))
+                  * (1 + 0.1*((v(INP) + v(INN))/2 - {vdd/2})**2)
.ends
