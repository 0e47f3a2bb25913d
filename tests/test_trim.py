# ------------------------------------------------------------------
#  test_trim.py   trim command bench on a stand-in simulator
# ------------------------------------------------------------------
import os
import sys

import pytest

FAKE = "fake_ngspice.py"


@pytest.fixture
def bench(tmp_path, cases):
    """Run folder, header, netlist and a stand-in ngspice on PATH."""
    binary = tmp_path / "bin"
    binary.mkdir()
    wrapper = binary / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" '
                       f'"{cases / "trim" / FAKE}" "$@"\n')
    wrapper.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.sp"
    header.write_text("* corner header\n.param vdd=3.3\n.param rng=1\n")

    # 110 uS at code 16, which the committed map trims with code 9
    return {
        "PATH":            f"{binary}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_DIR":     str(folder),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(cases / "decks" / "wg_fake.sp"),
        "SIGNOFF_RNG":     "1",
        "SIGNOFF_VDD":     "3.3",
        "FAKE_NGSPICE_GM": "62,3",
    }


def run_trim(run_post, environment, body="tests/cases/trim/body.sp"):
    return run_post("wgmeas.trim", arguments=[body], environment=environment)


def calls(environment):
    path = os.path.join(environment["SIGNOFF_DIR"], "fake_calls.txt")
    with open(path) as handle:
        return [line.split() for line in handle]


# ------------------------------------------------------------------
#  procedure and figures
# ------------------------------------------------------------------
# The stand-in's gm is base + step x code (uS), so the gm at the returned
# code differs from what the map predicts, and the figures must show the
# simulated value. Codes follow the committed map.
@pytest.mark.parametrize("rng, base, step, code", [
    ("1", 62, 3, 9),
    ("1", 100, 0, 16),
    ("1", 58, 2.5, 18),
    ("1", 42, 3, 26),
    ("0", 27.5, 0, 9),
    ("0", 10, 1, 13),
    ("0", 6.5, 1, 26),
])
def test_trim_figures(bench, run_post, figures_of, rng, base, step, code):
    bench.update(SIGNOFF_RNG=rng, FAKE_NGSPICE_GM=f"{base},{step}")
    result = run_trim(run_post, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["code", "gm16_us", "gm_us", "err_pct", "var_pct"]
    assert figures["code"] == code
    assert figures["gm16_us"] == pytest.approx(base + step * 16, abs=1e-6)
    gm_us = base + step * code
    assert figures["gm_us"] == pytest.approx(gm_us, abs=1e-6)
    target = 100 if rng == "1" else 25
    assert figures["err_pct"] == pytest.approx(100 * abs(gm_us / target - 1), abs=1e-6)
    spread = 0.01 + 0.0005 * code
    assert figures["var_pct"] == pytest.approx(200 * spread / (1 - spread), abs=1e-6)


def test_trim_runs_and_files(bench, run_post, figures_of):
    result = run_trim(run_post, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["code"] == 9

    # one measurement at code 16, then the sweep at the returned code
    runs = calls(bench)
    assert [run[:2] for run in runs] == [["16", "0"], ["9", "1"]]
    folder = bench["SIGNOFF_DIR"]
    for code, sweep, *arguments in runs:
        run = f"trim_c{code}_sweep" if sweep == "1" else f"trim_c{code}"
        assert arguments == ["-b", f"{run}.sp"]
        for name in (f"{run}.sp", f"{run}.log"):
            assert os.path.exists(os.path.join(folder, name)), name
    tables = sorted(name for name in os.listdir(folder)
                    if name.startswith("gm_sweep"))
    assert tables == ["gm_sweep_c9.dat"]


def test_trim_at_the_centre_code(bench, run_post, figures_of):
    bench["FAKE_NGSPICE_GM"] = "100,0"
    result = run_trim(run_post, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["code"] == 16
    assert [run[:2] for run in calls(bench)] == [["16", "0"], ["16", "1"]]


def test_trim_deck(bench, run_post, cases):
    assert run_trim(run_post, bench).returncode == 0
    deck = open(os.path.join(bench["SIGNOFF_DIR"], "trim_c16.sp")).read()
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f'.include "{bench["SIGNOFF_HEADER"]}"'
    assert lines[2] == f'.include "{bench["SIGNOFF_NETLIST"]}"'
    assert lines[3] == ".param code=16"
    assert lines[4] == ".param sweep=0"
    body = (cases / "trim" / "body.sp").read_text().splitlines()
    control = body.index(".control")
    assert lines[5:] == body[:control + 1] + ["set num_threads=1"] + body[control + 1:]
    sweep = open(os.path.join(bench["SIGNOFF_DIR"], "trim_c9_sweep.sp")).read()
    assert sweep.splitlines()[3:5] == [".param code=9", ".param sweep=1"]
    assert sweep.splitlines()[5:] == lines[5:]


# ------------------------------------------------------------------
#  refusals of the procedure
# ------------------------------------------------------------------
@pytest.mark.parametrize("rng, base, words", [
    ("1", 140, "needs a code below 0"),
    ("1", 80,  "needs a code above 31"),
    ("0", 35,  "needs a code below 0"),
    ("0", 20,  "needs a code above 31"),
])
def test_trim_refused_gm(bench, run_post, rng, base, words):
    bench.update(SIGNOFF_RNG=rng, FAKE_NGSPICE_GM=f"{base},0")
    result = run_trim(run_post, bench)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr
    assert f"gm = {base * 1e-6:g} S" in result.stderr
    assert [run[:2] for run in calls(bench)] == [["16", "0"]]


# ------------------------------------------------------------------
#  failures
# ------------------------------------------------------------------
@pytest.mark.parametrize("mode, run, words", [
    ("exit",        "trim_c16",       ["exited with status 1"]),
    ("error",       "trim_c16",       ["Error: unknown subckt"]),
    ("fatal",       "trim_c16",       ["fatal singular matrix"]),
    ("missing",     "trim_c16",       ["no value for i_neg_mid"]),
    ("garbled",     "trim_c16",       ["i_pos_mid = 2.5e-07uA"]),
    ("negative",    "trim_c16",       ["not positive"]),
    ("no_table",    "trim_c9_sweep",  ["no gm_sweep.dat"]),
    ("stray_table", "trim_c9_sweep",  ["no gm_sweep.dat"]),
    ("sweep_exit",  "trim_c9_sweep",  ["exited with status 1"]),
    ("sweep_error", "trim_c9_sweep",  ["Error: timestep too small"]),
])
def test_trim_failed_run(bench, run_post, mode, run, words):
    bench["FAKE_NGSPICE_MODE"] = mode
    result = run_trim(run_post, bench)
    assert result.returncode != 0
    assert result.stdout == ""
    assert run in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST", "SIGNOFF_RNG"])
def test_trim_needs_environment(bench, run_post, name):
    del bench[name]
    result = run_trim(run_post, bench)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("value", ["2", "high", "0.5"])
def test_trim_unknown_range(bench, run_post, value):
    bench["SIGNOFF_RNG"] = value
    result = run_trim(run_post, bench)
    assert result.returncode != 0
    assert "SIGNOFF_RNG" in result.stderr


def test_trim_body_without_control(bench, run_post, tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* no control section\nR1 a 0 1k\n.end\n")
    result = run_trim(run_post, bench, str(body))
    assert result.returncode != 0
    assert ".control" in result.stderr


def test_trim_missing_body(bench, run_post, tmp_path):
    result = run_trim(run_post, bench, str(tmp_path / "absent.sp"))
    assert result.returncode != 0
    assert "absent.sp" in result.stderr


def test_trim_without_simulator(bench, run_post, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    bench["PATH"] = str(empty)
    result = run_trim(run_post, bench)
    assert result.returncode != 0
    assert "ngspice not found" in result.stderr
