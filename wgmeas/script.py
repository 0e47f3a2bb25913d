# ------------------------------------------------------------------
#  script.py   plumbing shared by the scripts
# ------------------------------------------------------------------
import math
import os
import subprocess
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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


# ------------------------------------------------------------------
#  ngspice runs of the command benches
# ------------------------------------------------------------------
def log_failure(log):
    """First line of an ngspice log that reports an error, else None."""
    for line in log.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("error") or "fatal" in lower or "could not find" in lower:
            return stripped
    return None


def absolute_include(line, root):
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include":
        path = words[1].strip('"')
        if not os.path.isabs(path):
            return f'.include "{os.path.join(root, path)}"'
    return line


def assemble_deck(title, body, root, preamble, control):
    """Title, preamble lines, then the body with control lines after .control."""
    lines = [absolute_include(line, root) for line in body.splitlines()]
    starts = [index for index, line in enumerate(lines)
              if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SimulationError(f"{title}: the deck body needs exactly one "
                              ".control section")
    lines[starts[0] + 1:starts[0] + 1] = list(control)
    return "\n".join([f"* {title}", *preamble, *lines]) + "\n"


def run_ngspice(folder, name):
    """Run NAME.sp in folder on one thread and return its log."""
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"], cwd=folder,
                stdout=log, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL,
                env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise SimulationError(f"{name}: ngspice not found") from None
    with open(log_path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with status "
                              f"{result.returncode} (see {log_path})")
    failure = log_failure(text)
    if failure:
        raise SimulationError(f"{name}: ngspice reported '{failure}' "
                              f"(see {log_path})")
    return text


# ------------------------------------------------------------------
#  figures
# ------------------------------------------------------------------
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
