# ------------------------------------------------------------------
#  model_records.py   long linearity and THD records on the model
# ------------------------------------------------------------------
import csv
import os
import sys

import numpy as np

from wgmeas import script, spectrum, table
from wgmeas.model import ROOT, WRAPPER, read_body
from wgmeas.script import SimulationError

LINEARITY_BODY = os.path.join(ROOT, "benches", "model", "linearity.sp")
THD_BODY = os.path.join(ROOT, "benches", "model", "thd.sp")
CORNER = "tt"
MID_CODE = 16
DROPS = (1, 10)


def run_folder_of(run, rng):
    return os.path.join(run, "spec", "model", f"{CORNER}_rng_{rng}")


def require(path, what):
    if not os.path.isfile(path):
        raise SimulationError(f"no {what}: {path} is missing (run the model "
                              "bench at tt into this run folder first)")
    return os.path.abspath(path)


def simulate(folder, name, body, header, card, osdi):
    text = script.assemble_deck(
        f"woodgrain model record, {name}", read_body(body), ROOT,
        [f'.include "{header}"',
         f'.include "{card}"',
         f'.include "{WRAPPER}"',
         f".param code={MID_CODE}"],
        [f"pre_osdi {osdi}"])
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    script.run_ngspice(folder, name)


def fresh(path):
    if os.path.exists(path):
        os.remove(path)
    return path


# ------------------------------------------------------------------
#  gm against differential input
# ------------------------------------------------------------------
def drop_points(vid, gm_values, drops=DROPS):
    """Input at which gm first falls by each per cent of its value at 0."""
    reference = gm_values[0]
    if not reference > 0:
        raise table.DataError("gm at zero input is not positive")
    points = {}
    for drop in drops:
        below = np.nonzero(gm_values < reference * (1 - drop / 100))[0]
        if below.size == 0:
            raise table.DataError(f"gm never falls by {drop} % within "
                                  f"{vid[-1] * 1e3:g} mV")
        index = below[0]
        fraction = ((reference * (1 - drop / 100) - gm_values[index - 1])
                    / (gm_values[index] - gm_values[index - 1]))
        points[drop] = vid[index - 1] + fraction * (vid[index] - vid[index - 1])
    return points


def linearity(folder, rng, header, card, osdi):
    name = f"linearity_rng{rng}"
    data_path = fresh(os.path.join(folder, "linearity.dat"))
    simulate(folder, name, LINEARITY_BODY, header, card, osdi)
    data = table.read_table(data_path, ("vid_v", "iout"))
    vid, iout = data["vid_v"], data["iout"]
    if vid.size < 10 or np.any(np.diff(vid) <= 0):
        raise table.DataError(f"{data_path}: input is not a rising sweep")
    gm_values = np.gradient(iout, vid)
    with open(os.path.join(folder, f"{name}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vid_mv", "iout_ua", "gm_us"])
        for row in zip(vid * 1e3, iout * 1e6, gm_values * 1e6):
            writer.writerow([f"{value:.6g}" for value in row])
    points = drop_points(vid, gm_values)
    for drop, value in points.items():
        print(f"linearity rng {rng}: gm falls {drop} % at {value * 1e3:.1f} mV "
              f"differential ({iout[-1] * 1e6:.3g} uA at {vid[-1] * 1e3:g} mV)")
    return points


# ------------------------------------------------------------------
#  long spectrum
# ------------------------------------------------------------------
def distortion(folder, rng, header, card, osdi):
    name = f"thd_rng{rng}"
    data_path = fresh(os.path.join(folder, "thd.dat"))
    fresh(os.path.join(folder, "meta.txt"))
    simulate(folder, name, THD_BODY, header, card, osdi)
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    f0 = meta.number("f0")
    periods = meta.count("periods")
    data = table.read_table(data_path, ("time", "i(vsense)"))
    time, current = data["time"], data["i(vsense)"]
    phasors = spectrum.harmonics(time, current, f0, periods)
    thd = spectrum.thd_pct(time, current, f0, periods)
    first = abs(phasors[1])
    values = [
        ("thd_pct", thd),
        ("h2_dbc", 20 * np.log10(abs(phasors[2]) / first)),
        ("h3_dbc", 20 * np.log10(abs(phasors[3]) / first)),
        ("periods", periods),
        ("points", int(np.count_nonzero(time >= time[-1] - periods / f0))),
    ]
    lines = [script.figure(label, value) for label, value in values]
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"thd rng {rng}: " + ", ".join(lines))


def run():
    if len(sys.argv) != 4:
        raise SimulationError("usage: python3 -m wgmeas.model_records RUN "
                              "OSDI OUT")
    run_path, osdi, out = sys.argv[1:]
    osdi = require(osdi, "compiled model")
    cards = []
    for rng in (0, 1):
        folder = run_folder_of(run_path, rng)
        cards.append((rng, require(os.path.join(folder, "header.spice"), "header"),
                      require(os.path.join(folder, "woodgrain_model.spice"),
                              f"model card of range {rng}")))
    os.makedirs(out, exist_ok=True)
    out = os.path.abspath(out)
    for rng, header, card in cards:
        linearity(out, rng, header, card, osdi)
        distortion(out, rng, header, card, osdi)


if __name__ == "__main__":
    script.main("model_records", run)
