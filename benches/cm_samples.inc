* ------------------------------------------------------------------
*  cm_samples.inc   gm sample pairs over the input-CM ramp
* ------------------------------------------------------------------
* Control-section text, included after the transient. It needs the
* vectors points, sample_start (the first period of the sweep), isample
* (the differential current to sample) and one_cm, and leaves vcm, i_pos
* and i_neg in a new plot scaled by cm.

* One pair of samples a microsecond, late in each half period. The CM
* moves 25 mV between a positive and a negative sample, and a mismatched
* cell's output offset current moves with the CM across the handover.
* With one_cm = 1 the negative current is interpolated to the CM of each
* positive sample from the two negative samples either side of it; the
* first pair lies on the flat start of the ramp and is taken as it is.
* With one_cm = 0 each positive sample is paired with the next negative
* one.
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
  meas tran cmn find v(cms) at=$&tn
  let ipos_k[k] = ipk
  let vcm_k[k] = cmk
  let ineg_k[k] = ink
  if one_cm > 0 & k > 0
    let span = cmn - cmn_prev
    if abs(span) > 1u
      let ineg_k[k] = ink_prev + (ink - ink_prev)*(cmk - cmn_prev)/span
    end
  end
  let ink_prev = ink
  let cmn_prev = cmn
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
