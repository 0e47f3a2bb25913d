* ------------------------------------------------------------------
*  cm_samples.inc   gm sample pairs over the input-CM ramp
* ------------------------------------------------------------------
* Control-section text, included after the transient. It needs the
* vectors points, sample_start (the first period of the sweep) and
* isample (the differential current to sample), and leaves vcm, i_pos
* and i_neg in a new plot scaled by cm.

* one pair of samples a microsecond, late in each half period
let vcm_k = vector(points)
let ipos_k = vector(points)
let ineg_k = vector(points)
let k = 0
while k < points
  let tp = sample_start + 1u*k + 0.48u
  let tn = sample_start + 1u*k + 0.98u
  meas tran ipk find isample at=$&tp
  meas tran ink find isample at=$&tn
  meas tran cmk find v(cms) at=$&tp
  let ipos_k[k] = ipk
  let ineg_k[k] = ink
  let vcm_k[k] = cmk
  let k = k + 1
end

* sweep table
set tranplot = $curplot
setplot new
let cm = {$tranplot}.vcm_k
let vcm = cm
let i_pos = {$tranplot}.ipos_k
let i_neg = {$tranplot}.ineg_k
setscale cm
