* cm_samples: sample pairs on the CM ramp, behavioural current
* ------------------------------------------------------------------
*  cm_samples.sp   gm sample pairs on a current with a CM-driven offset
* ------------------------------------------------------------------
* The stand-in current is 50 uS x V_id plus an offset of 2 uA per volt
* of input CM, so gm is 100 uS at every CM. Pairing each positive sample
* with the negative one 0.5 us later alone would read 90 uS on the ramp.
.param vdd=3.3

Vcm    cms   0     pwl(0 0.1 1u 0.1 {1u + (vdd-0.2)/50k} {vdd-0.1})
Vid    vid   0     pulse(5m -5m 0.49u 10n 10n 0.49u 1u)
Bsense isn   0     v = 50u*v(vid) + 2u*v(cms)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vdd = 3.3
let points = floor((vdd - 0.2)/0.05 + 0.5) + 2
let tstop = 1u + (points - 1)*1u + 0.1u
tran 100n $&tstop 0 100n
let one_cm = 1
let sample_start = 0
let isample = v(isn)
.include cm_samples.inc
wrdata gm_cm.dat vcm i_pos i_neg
echo "vdd = 3.3" > meta.txt
echo "rng = 1" >> meta.txt
echo "dv = 0.01" >> meta.txt
.endc
.end
