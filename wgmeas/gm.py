# ------------------------------------------------------------------
#  gm.py   transconductance from sense-source currents
# ------------------------------------------------------------------
import numpy as np

from wgmeas.table import DataError

# VSENSE joins OUTP to OUTN, so i(vsense) carries half of I_OUTP - I_OUTN
SENSE_SCALE = 2.0

TARGETS = {0: 25e-6, 1: 100e-6}
MIN_SWEEP_POINTS = 3


def target(rng):
    if rng not in TARGETS:
        raise DataError(f"rng = {rng:g} is neither 0 (25 uS) nor 1 (100 uS)")
    return TARGETS[int(rng)]


# ------------------------------------------------------------------
#  DC pairs
# ------------------------------------------------------------------
def gm_pair(i_pos, i_neg, dv):
    """gm from i(vsense) at V_id = +dv/2 and -dv/2."""
    if not (np.isfinite(dv) and dv > 0):
        raise DataError(f"dv = {dv} is not a positive step")
    return SENSE_SCALE * (np.asarray(i_pos, dtype=float)
                          - np.asarray(i_neg, dtype=float)) / dv


def gm_sweep(vcm, i_pos, i_neg, dv):
    """gm at each point of a CM sweep, every value positive."""
    vcm = np.asarray(vcm, dtype=float)
    i_pos = np.asarray(i_pos, dtype=float)
    i_neg = np.asarray(i_neg, dtype=float)
    if not (vcm.ndim == 1 and vcm.shape == i_pos.shape == i_neg.shape):
        raise DataError("vcm, i_pos and i_neg differ in length")
    if vcm.size < MIN_SWEEP_POINTS:
        raise DataError(f"sweep holds {vcm.size} points, fewer than "
                        f"{MIN_SWEEP_POINTS}")
    values = gm_pair(i_pos, i_neg, dv)
    if np.any(values <= 0):
        where = int(np.argmin(values))
        raise DataError(f"gm is {values[where] * 1e6:g} uS at vcm = "
                        f"{vcm[where]:g} V, not positive (check the sign "
                        "of V_id against VSENSE)")
    return values


# ------------------------------------------------------------------
#  phasors
# ------------------------------------------------------------------
def gm_phasor(i_sense, v_id):
    """gm from the fundamentals of i(vsense) and V_id, sign kept."""
    if not abs(v_id) > 0:
        raise DataError("V_id has no fundamental")
    return float(SENSE_SCALE * (i_sense * np.conj(v_id)).real / abs(v_id) ** 2)


# ------------------------------------------------------------------
#  figures
# ------------------------------------------------------------------
def variation_pct(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise DataError("no gm values")
    if not np.all(np.isfinite(values)):
        raise DataError("gm values hold a non-finite entry")
    if np.any(values <= 0):
        raise DataError(f"gm values hold a non-positive entry "
                        f"({values.min():g} S)")
    return float(100.0 * (values.max() - values.min()) / values.min())


def error_pct(value, goal):
    return float(100.0 * abs(value / goal - 1.0))
