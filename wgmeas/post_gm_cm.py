# ------------------------------------------------------------------
#  post_gm_cm.py   gm flatness over input common mode
# ------------------------------------------------------------------
import os

import numpy as np

from wgmeas import gm, script, table

DEFAULT_DV = 0.01


def read_sweep(folder, name, scale=1.0):
    """gm against CM from a sweep table, with the index of the point nearest VDD/2.

    scale multiplies both currents before gm is taken.
    """
    path = os.path.join(folder, name)
    data = table.read_table(path, ("vcm", "i_pos", "i_neg"))
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    vdd = meta.number("vdd")
    dv = meta.number("dv", DEFAULT_DV)

    vcm = data["vcm"]
    try:
        values = gm.gm_sweep(vcm, data["i_pos"] * scale, data["i_neg"] * scale, dv)
    except table.DataError as error:
        raise table.DataError(f"{path}: {error}") from None

    middle = vdd / 2
    if not vcm.min() <= middle <= vcm.max():
        raise table.DataError(f"{path}: vdd/2 = {middle:g} V lies outside "
                              f"the sweep {vcm.min():g} V to {vcm.max():g} V")
    nearest = int(np.argmin(np.abs(vcm - middle)))
    return vcm, values, nearest


def measure(folder):
    vcm, values, nearest = read_sweep(folder, "gm_cm.dat")
    return [
        ("var_pct",   gm.variation_pct(values)),
        ("gm_min_us", values.min() * 1e6),
        ("gm_max_us", values.max() * 1e6),
        ("gm_mid_us", values[nearest] * 1e6),
    ]


def run():
    script.emit(measure(script.run_folder()))


if __name__ == "__main__":
    script.main("post_gm_cm", run)
