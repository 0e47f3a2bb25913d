# ------------------------------------------------------------------
#  post_input_gm.py   input-stage gm flatness over common mode
# ------------------------------------------------------------------
import numpy as np

from wgmeas import gm, script
from wgmeas.post_gm_cm import read_sweep


def measure(folder):
    # The drain sources read the whole differential current, where VSENSE
    # reads half of it, so the sense scale of gm_pair is taken out first.
    vcm, values, nearest = read_sweep(folder, "input_gm.dat", 1 / gm.SENSE_SCALE)

    return [
        ("var_pct",      gm.variation_pct(values)),
        ("gm_min_us",    values.min() * 1e6),
        ("gm_max_us",    values.max() * 1e6),
        ("gm_mid_us",    values[nearest] * 1e6),
        ("gm_bottom_us", values[int(np.argmin(vcm))] * 1e6),
        ("gm_top_us",    values[int(np.argmax(vcm))] * 1e6),
    ]


def run():
    script.emit(measure(script.run_folder()))


if __name__ == "__main__":
    script.main("post_input_gm", run)
