#!/usr/bin/env python3
# ------------------------------------------------------------------
#  sim_status.py   ran, met and missed rows of one signoff sim
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from wgmeas import table  # noqa: E402

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
DIVIDER = re.compile(r"(?<!\\)\|")


class StatusError(Exception):
    pass


def row_names(config):
    """Table label (the row's about, else its name) to row names."""
    names = {}
    try:
        for data in table.config_tables(config):
            for spec in data.get("spec", []):
                label = spec.get("about", spec["name"])
                names.setdefault(label, []).append(spec["name"])
    except table.DataError as error:
        raise StatusError(str(error)) from None
    return names


def cells(line):
    """Cells of a Markdown table line, whose text writes a bar as \\|."""
    return [cell.strip().replace("\\|", "|") for cell in DIVIDER.split(line.strip())[1:-1]]


def read_table(path):
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise StatusError(f"{path} was not written") from None
    if len(lines) < 2:
        raise StatusError(f"{path} holds no table")
    header = cells(lines[0])
    if header != COLUMNS:
        raise StatusError(f"{path}: header is '{lines[0]}', not the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        values = cells(line)
        if not (line.startswith("|") and line.endswith("|")) or len(values) != len(COLUMNS):
            raise StatusError(f"{path}: line {number} is not a table row: {line}")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise StatusError(f"{path} holds no row")
    return rows


def judge(folder, status, config):
    """Lines to print and whether the bench ran."""
    if status not in (0, 1):
        raise StatusError(f"signoff sim exited with status {status}")
    names = row_names(config) if config else {}
    rows = read_table(Path(folder) / "spec" / "table.md")

    met, missed, failed = [], [], []
    for row in rows:
        label = " / ".join(names.get(row["Row"], [row["Row"]]))
        state = row["Status"]
        if state.startswith("met"):
            met.append(label)
        elif state.startswith("missed"):
            stretch = ", stretch" if "(stretch)" in state else ""
            missed.append(f"{label}  {row['Worst']} {row['Unit']} at {row['Where']} "
                          f"({row['Limit']}{stretch})")
        else:
            failed.append(f"{label}: {state or 'no status'}")
    if status == 1 and not missed and not failed:
        failed.append("signoff sim exited with status 1 although every row was met")
    return met, missed, failed


def main():
    parser = argparse.ArgumentParser(description="Tells a missed row from a bench that did not run.")
    parser.add_argument("bench")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("status", type=int, help="exit status of signoff sim")
    parser.add_argument("--config", help="configuration whose rows name the table's labels")
    arguments = parser.parse_args()

    bench = arguments.bench
    try:
        met, missed, failed = judge(arguments.folder, arguments.status, arguments.config)
    except StatusError as error:
        print(f"{bench}: did not run: {error}")
        return 1
    print(f"{bench}: {len(met)} met, {len(missed)} missed, {len(failed)} not measured")
    for line in missed:
        print(f"  missed  {bench}  {line}")
    for line in failed:
        print(f"  not measured  {bench}  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
