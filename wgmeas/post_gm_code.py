# ------------------------------------------------------------------
#  post_gm_code.py   gm against trim code and the step at the pick
# ------------------------------------------------------------------
import os

import numpy as np

from wgmeas import gm, script, table, trim_code

DEFAULT_DV = 0.01


def read_codes(folder):
    """gm at every code 0 to 31 from the raw pairs of one gm_code run."""
    path = os.path.join(folder, "gm_code.dat")
    data = table.read_table(path, ("code", "i_pos", "i_neg"))
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    dv = meta.number("dv", DEFAULT_DV)

    codes = data["code"]
    expected = np.arange(len(trim_code.CODES))
    if codes.shape != expected.shape or np.any(codes != expected):
        listed = " ".join(f"{code:g}" for code in codes)
        raise table.DataError(f"{path}: codes are {listed}, not 0 to 31 in order")

    values = gm.gm_pair(data["i_pos"], data["i_neg"], dv)
    if np.any(values <= 0):
        where = int(np.argmin(values))
        raise table.DataError(f"{path}: gm is {values[where] * 1e6:g} uS at code "
                              f"{where}, not positive")
    return values, meta


def step_pct(values, code):
    """Larger relative gm step from code to its neighbours, in %."""
    steps = []
    if code + 1 < len(values):
        steps.append(abs(values[code + 1] / values[code] - 1))
    if code > 0:
        steps.append(abs(values[code] / values[code - 1] - 1))
    return 100.0 * max(steps)


def write_csv(path, values):
    with open(path, "w") as handle:
        handle.write("code,gm_us\n")
        for code, value in enumerate(values):
            handle.write(f"{code},{value * 1e6:.6f}\n")


def measure(folder):
    values, meta = read_codes(folder)
    rng = meta.number("rng")

    # the same call that the trim bench makes with its code-16 gm
    code = trim_code.pick_code(rng, values[trim_code.CENTRE])
    write_csv(os.path.join(folder, "gm_code.csv"), values)
    return [
        ("gm16_us",  values[trim_code.CENTRE] * 1e6),
        ("code",     code),
        ("step_pct", step_pct(values, code)),
    ]


def run():
    script.emit(measure(script.run_folder()))


if __name__ == "__main__":
    script.main("post_gm_code", run)
