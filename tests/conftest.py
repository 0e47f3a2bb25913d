# ------------------------------------------------------------------
#  conftest.py   shared fixtures of the wgmeas tests
# ------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_table(path, columns):
    """Write columns (name to array) the way ngspice wrdata does."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float)
                            for name in names])
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in data]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_meta(path, values):
    text = "".join(f"{name} = {value}\n" for name, value in values.items())
    pathlib.Path(path).write_text(text)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition("=")
        assert equals, f"unparsed line: {line!r}"
        assert name.strip() not in figures, f"repeated figure: {line!r}"
        figures[name.strip()] = float(value)
    return figures


def run_module(module, folder=None, arguments=(), environment=None):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", module, *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# ------------------------------------------------------------------
#  fixtures
# ------------------------------------------------------------------
@pytest.fixture
def table_writer():
    return write_table


@pytest.fixture
def meta_writer():
    return write_meta


@pytest.fixture
def figures_of():
    return parse_figures


@pytest.fixture
def run_post():
    return run_module


@pytest.fixture
def cases():
    return CASES
