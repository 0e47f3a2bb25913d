# ------------------------------------------------------------------
#  script.py   plumbing shared by the scripts
# ------------------------------------------------------------------
import math
import os
import sys

from wgmeas.table import DataError
from wgmeas.trim_code import TrimError


class SimulationError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise DataError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise DataError(f"{name} is not finite")

    # Fixed point keeps a tiny figure from reading as a missing unit
    # prefix (1e-14 %), and nine decimals is far below any limit.
    text = f"{value:.9f}".rstrip("0").rstrip(".")
    if text in ("", "-0"):
        text = "0"
    return f"{name} = {text}"


def emit(figures):
    # Format every line before printing, so that a bad value leaves no
    # figure at all.
    lines = [figure(name, value) for name, value in figures]
    print("\n".join(lines), flush=True)


def main(program, body):
    """Run body(), report a failure on stderr and exit non-zero."""
    try:
        body()
    except (DataError, TrimError, SimulationError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
