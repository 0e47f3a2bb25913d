# ------------------------------------------------------------------
#  post_thd.py   output-current THD at each input common mode
# ------------------------------------------------------------------
import glob
import os
import re

from wgmeas import script, spectrum, table

LABEL = re.compile(r"[A-Za-z0-9_]+")


def labels_expected(meta):
    labels = [label.strip() for label in meta.text("labels").split(",")]
    for label in labels:
        if not LABEL.fullmatch(label):
            raise table.DataError(f"{meta.path}: label '{label}' is not a "
                                  "plain name")
    if len(set(labels)) != len(labels):
        raise table.DataError(f"{meta.path}: labels repeat a name")
    return labels


def measure(folder):
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    f0 = meta.number("f0")
    periods = meta.count("periods")
    labels = labels_expected(meta)

    files = sorted(glob.glob(os.path.join(folder, "thd_*.dat")))
    if not files:
        raise table.DataError(f"{folder}: no thd_*.dat file")
    found = {os.path.basename(path)[4:-4]: path for path in files}
    missing = [label for label in labels if label not in found]
    if missing:
        raise table.DataError(f"{folder}: no record for label "
                              f"{', '.join(missing)}")
    extra = [label for label in found if label not in labels]
    if extra:
        raise table.DataError(f"{folder}: thd_{extra[0]}.dat is not named "
                              "in the labels of meta.txt")

    figures = []
    for label in labels:
        path = found[label]
        data = table.read_table(path, ("time", "i(vsense)"))
        try:
            value = spectrum.thd_pct(data["time"], data["i(vsense)"], f0,
                                     periods)
        except table.DataError as error:
            raise table.DataError(f"{path}: {error}") from None
        figures.append((f"thd_pct_{label}", value))
    figures.append(("thd_pct", max(value for _, value in figures)))
    return figures


def run():
    script.emit(measure(script.run_folder()))


if __name__ == "__main__":
    script.main("post_thd", run)
