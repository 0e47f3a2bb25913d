# ------------------------------------------------------------------
#  yield_summary.py   mismatch yield of one row, per range
# ------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
from collections import namedtuple

import numpy as np

from wgmeas import script, table
from wgmeas.table import DataError

COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"(?P<corner>\S+) rng=(?P<rng>[01]) sample (?P<sample>\d+)")
SEED = re.compile(r"\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE)
SUMMARY = ("corner", "rng", "samples", "seed_first", "seed_last", "limit",
           "within", "mean_pct", "std_pct", "worst_pct", "worst_seed")

Sample = namedtuple("Sample", "corner rng seed value")


# ------------------------------------------------------------------
#  configuration
# ------------------------------------------------------------------
def find_row(config, name):
    """The [[spec]] table of row name, searched through the includes."""
    for data in table.config_tables(config):
        for spec in data.get("spec", []):
            if spec.get("name") == name:
                return spec
    raise DataError(f"{config}: no row {name}")


def row_limit(spec):
    limit = spec.get("max")
    if not isinstance(limit, (int, float)) or "min" in spec:
        raise DataError(f"row {spec['name']} has no lone max to count the "
                        "yield against")
    bench, dot, _ = spec.get("figure", "").partition(".")
    if not dot or not bench:
        raise DataError(f"row {spec['name']}: figure "
                        f"'{spec.get('figure', '')}' is not BENCH.NAME")
    return float(limit), bench


# ------------------------------------------------------------------
#  run folder
# ------------------------------------------------------------------
def read_seed(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            seeds = [int(match.group(1)) for match in map(SEED.match, handle)
                     if match]
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None
    if len(seeds) != 1:
        raise DataError(f"{path}: {len(seeds)} '.option seed' lines, "
                        "not one")
    return seeds[0]


def read_samples(run, row, bench):
    """Every mismatch sample of row in the run's values.csv, with its seed."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="", encoding="ascii", errors="replace") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DataError(f"{path}: header is not {','.join(COLUMNS)}")

    samples = []
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DataError(f"{path}: line {number} has {len(fields)} fields")
        if fields[0] != row:
            continue
        where = WHERE.fullmatch(fields[1])
        if not where:
            raise DataError(f"{path}: line {number}: '{fields[1]}' is not "
                            "'CORNER rng=R sample N'")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(f"{path}: line {number}: value '{fields[2]}' is "
                            "not a finite number")
        if fields[1] in seen:
            raise DataError(f"{path}: line {number}: {fields[1]} appears twice")
        seen.add(fields[1])

        folder = "{corner}_rng_{rng}_sample_{sample}".format(**where.groupdict())
        seed = read_seed(os.path.join(run, "spec", bench, folder, "run.sp"))
        samples.append(Sample(where["corner"], int(where["rng"]), seed, value))
    if not samples:
        raise DataError(f"{path}: no mismatch sample of row {row}")
    return samples


# ------------------------------------------------------------------
#  summary
# ------------------------------------------------------------------
def summarise(samples, limit, expected=None):
    """One line per corner and range. A tie at the worst goes to the lower seed."""
    groups = {}
    for sample in samples:
        groups.setdefault((sample.corner, sample.rng), []).append(sample)

    lines = []
    for (corner, rng), group in sorted(groups.items()):
        count = len(group)
        if expected is not None and count != expected:
            raise DataError(f"{corner} rng={rng}: {count} samples, "
                            f"{expected} expected")
        if count < 2:
            raise DataError(f"{corner} rng={rng}: one sample, and a standard "
                            "deviation needs two")
        values = np.array([sample.value for sample in group])
        worst = min(group, key=lambda sample: (-sample.value, sample.seed))
        seeds = [sample.seed for sample in group]
        lines.append({
            "corner":     corner,
            "rng":        rng,
            "samples":    count,
            "seed_first": min(seeds),
            "seed_last":  max(seeds),
            "limit":      limit,
            "within":     int(np.sum(values <= limit)),
            "mean_pct":   float(values.mean()),
            "std_pct":    float(values.std(ddof=1)),
            "worst_pct":  worst.value,
            "worst_seed": worst.seed,
        })
    return lines


def text(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write_summary(lines, path):
    rows = [[text(line[name]) for name in SUMMARY] for line in lines]
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SUMMARY)
        writer.writerows(rows)
    return rows


def run():
    parser = argparse.ArgumentParser(prog="python3 -m wgmeas.yield_summary")
    parser.add_argument("run", help="--out folder of a signoff sim with samples")
    parser.add_argument("--config", required=True)
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples", type=int,
                        help="samples that each range must hold")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    limit, bench = row_limit(find_row(arguments.config, arguments.row))
    samples = read_samples(arguments.run, arguments.row, bench)
    lines = summarise(samples, limit, arguments.samples)
    rows = write_summary(lines, arguments.output)

    widths = [max(len(name), *(len(row[index]) for row in rows))
              for index, name in enumerate(SUMMARY)]
    for row in [list(SUMMARY), *rows]:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


if __name__ == "__main__":
    script.main("yield_summary", run)
