# ------------------------------------------------------------------
#  post_func.py   transient gm and output common mode
# ------------------------------------------------------------------
import os

import numpy as np

from wgmeas import gm, script, spectrum, table


def measure(folder):
    path = os.path.join(folder, "func.dat")
    data = table.read_table(path, ("time", "v(vid)", "i(vsense)", "v(ocm)"))
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    goal = gm.target(meta.number("rng"))
    f0 = meta.number("f0")
    periods = meta.count("periods")
    vcm = meta.number("vcm")

    time = data["time"]
    try:
        v_id = spectrum.fundamental(time, data["v(vid)"], f0, periods)
        i_sense = spectrum.fundamental(time, data["i(vsense)"], f0, periods)
        value = gm.gm_phasor(i_sense, v_id)
    except table.DataError as error:
        raise table.DataError(f"{path}: {error}") from None
    if value <= 0:
        raise table.DataError(f"{path}: gm is {value * 1e6:g} uS, not "
                              "positive (check the sign of V_id against "
                              "VSENSE)")

    start = time[-1] - periods / f0
    ocm = data["v(ocm)"][time >= start]
    return [
        ("gm_us",      value * 1e6),
        ("gm_err_pct", gm.error_pct(value, goal)),
        ("ocm_err_mv", 1000.0 * np.max(np.abs(ocm - vcm))),
    ]


def run():
    script.emit(measure(script.run_folder()))


if __name__ == "__main__":
    script.main("post_func", run)
