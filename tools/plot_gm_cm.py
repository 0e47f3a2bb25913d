# ------------------------------------------------------------------
#  plot_gm_cm.py   datasheet plot of gm against input CM
# ------------------------------------------------------------------
"""Draws doc/plots/gm_cm_tt.png from the gm_cm runs of a sign-off run.

Usage: python3 tools/plot_gm_cm.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is the gm_cm folder of a run, for example
build/signoff/woodgrain/spec/gm_cm, holding tt_rng_0 and tt_rng_1.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from wgmeas import gm, table  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: python3 tools/plot_gm_cm.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 1
    folder, output = sys.argv[1:3]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for axis, rng, label in ((axes[0], 0, "low range"), (axes[1], 1, "high range")):
        try:
            data = table.read_table(os.path.join(folder, f"tt_rng_{rng}", "gm_cm.dat"),
                                    ("vcm", "i_pos", "i_neg"))
            values = gm.gm_sweep(data["vcm"], data["i_pos"], data["i_neg"], 0.01)
        except table.DataError as error:
            print(f"plot_gm_cm: {error}", file=sys.stderr)
            return 1
        axis.plot(data["vcm"], values * 1e6)
        axis.set_title(f"{label}, tt, code 16")
        axis.set_xlabel("input CM (V)")
        axis.set_ylabel("gm (uS)")
        axis.grid(True)
    figure.text(0.99, 0.01, f"run: {os.path.normpath(folder)}", ha="right", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    print(f"plot_gm_cm: {output} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
