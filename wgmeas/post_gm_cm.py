# ------------------------------------------------------------------
#  post_gm_cm.py   gm flatness over input common mode
# ------------------------------------------------------------------
import os

import numpy as np

from wgmeas import gm, script, table

DEFAULT_DV = 0.01


def measure(folder):
    path = os.path.join(folder, "gm_cm.dat")
    data = table.read_table(path, ("vcm", "i_pos", "i_neg"))
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    vdd = meta.number("vdd")
    dv = meta.number("dv", DEFAULT_DV)

    vcm = data["vcm"]
    try:
        values = gm.gm_sweep(vcm, data["i_pos"], data["i_neg"], dv)
    except table.DataError as error:
        raise table.DataError(f"{path}: {error}") from None

    middle = vdd / 2
    if not vcm.min() <= middle <= vcm.max():
        raise table.DataError(f"{path}: vdd/2 = {middle:g} V lies outside "
                              f"the sweep {vcm.min():g} V to {vcm.max():g} V")
    nearest = int(np.argmin(np.abs(vcm - middle)))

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
