# ------------------------------------------------------------------
#  test_sim_status.py   missed rows against benches that did not run
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "sim_status.py"
HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
MET = "| gm variation at typical | at most 15 | 8.9147 | % | tt rng=1 | 8.6476 | 8.9147 | met on the schematic |\n"
STRETCH = ("| stretch: gm variation | at most 8 | 8.9147 | % | tt rng=1 | 8.6476 | 8.9147 "
           "| missed on the schematic (stretch) |\n")
MISSED = "| thd | at most 1 | 1.31 | % | tt rng=0 | 0.32 | 1.31 | missed on the schematic |\n"
UNMEASURED = "| gm variation at typical | at most 15 |  | % |  |  |  | not measured |\n"
BARS = "| \\|gm/target - 1\\| at mid-supply | at most 2.5 | 2.91 | % | ss_cold rng=1 | 0.06 | 2.91 | missed |\n"


@pytest.fixture
def run(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "gm_flat_stretch"\nfigure = "gm_cm.var_pct"\nmax = 8\n'
        'about = "stretch: gm variation"\n')
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n'
        '[[spec]]\nname = "gm_flat_tt"\nfigure = "gm_cm.var_pct"\nmax = 15\n'
        'about = "gm variation at typical"\n'
        '[[spec]]\nname = "thd"\nfigure = "thd.thd_pct"\nmax = 1\n'
        '[[spec]]\nname = "trim_error"\nfigure = "trim.err_pct"\nmax = 2.5\n'
        'about = "|gm/target - 1| at mid-supply"\n')
    (tmp_path / "out" / "spec").mkdir(parents=True)

    def status(table, exit_status=1):
        if table is not None:
            (tmp_path / "out" / "spec" / "table.md").write_text(table)
        return subprocess.run([sys.executable, str(TOOL), "gm_cm", str(tmp_path / "out"),
                               str(exit_status), "--config", str(tmp_path / "config.toml")],
                              capture_output=True, text=True)
    return status


def test_missed_rows_are_listed(run):
    result = run(HEADER + MET + STRETCH + MISSED)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert lines[0] == "gm_cm: 1 met, 2 missed, 0 not measured"
    assert lines[1] == "  missed  gm_cm  gm_flat_stretch  8.9147 % at tt rng=1 (at most 8, stretch)"
    assert lines[2] == "  missed  gm_cm  thd  1.31 % at tt rng=0 (at most 1)"


def test_escaped_bars_in_a_label(run):
    result = run(HEADER + MET + BARS)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[1] == "  missed  gm_cm  trim_error  2.91 % at ss_cold rng=1 (at most 2.5)"


def test_every_row_met(run):
    result = run(HEADER + MET, exit_status=0)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["gm_cm: 1 met, 0 missed, 0 not measured"]


@pytest.mark.parametrize("table, exit_status, words", [
    (HEADER + MET + UNMEASURED, 1, ["not measured  gm_cm  gm_flat_tt: not measured"]),
    (HEADER + MET.replace("met on the schematic", "pending"), 1, ["gm_flat_tt: pending"]),
    (HEADER + MET, 1, ["every row was met"]),
    (HEADER + MET, 2, ["did not run", "status 2"]),
    (None, 1, ["did not run", "table.md was not written"]),
    ("", 1, ["did not run", "holds no table"]),
    (HEADER, 1, ["did not run", "holds no row"]),
    (HEADER.replace("Worst", "Value") + MET, 1, ["did not run", "header"]),
    (HEADER + "| gm variation at typical | at most 15 | 8.9 |\n", 1, ["did not run", "line 3"]),
])
def test_bench_that_did_not_run(run, table, exit_status, words):
    result = run(table, exit_status)
    assert result.returncode == 1
    for word in words:
        assert word in result.stdout, result.stdout


def test_missing_config(run, tmp_path):
    (tmp_path / "config.toml").unlink()
    result = run(HEADER + MET, exit_status=0)
    assert result.returncode == 1
    assert "config.toml" in result.stdout
