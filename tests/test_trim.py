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
    return {
        "PATH":            f"{binary}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_DIR":     str(folder),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(cases / "decks" / "wg_fake.sp"),
        "SIGNOFF_RNG":     "1",
        "SIGNOFF_VDD":     "3.3",
    }


def run_trim(run_post, environment, body="tests/cases/trim/body.sp"):
    return run_post("wgmeas.trim", arguments=[body], environment=environment)


def calls(environment):
    path = os.path.join(environment["SIGNOFF_DIR"], "fake_calls.txt")
    with open(path) as handle:
        return [line.split() for line in handle]


# ------------------------------------------------------------------
#  search and figures
# ------------------------------------------------------------------
@pytest.mark.parametrize("rng, base, step, code, error", [
    ("1", 50, 3, 17, 1.0),
    ("1", 51, 3, 16, 1.0),
    ("0", 10, 1, 15, 0.0),
    ("0", 1, 0.5, 31, 34.0),
    ("1", 150, 1, 0, 50.0),
])
def test_trim_figures(bench, run_post, figures_of, rng, base, step, code,
                      error):
    bench.update(SIGNOFF_RNG=rng, FAKE_NGSPICE_GM=f"{base},{step}")
    result = run_trim(run_post, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["code", "gm_us", "err_pct", "var_pct"]
    assert figures["code"] == code
    assert figures["gm_us"] == pytest.approx(base + step * code, abs=1e-6)
    assert figures["err_pct"] == pytest.approx(error, abs=1e-6)
    spread = 0.01 + 0.0005 * code
    assert figures["var_pct"] == pytest.approx(200 * spread / (1 - spread), abs=1e-6)


def test_trim_runs_and_files(bench, run_post, figures_of):
    result = run_trim(run_post, bench)
    assert result.returncode == 0, result.stderr
    picked = int(figures_of(result.stdout)["code"])
    runs = calls(bench)
    searched = [int(code) for code, sweep, *_ in runs if sweep == "0"]
    swept = [int(code) for code, sweep, *_ in runs if sweep == "1"]
    assert 1 <= len(searched) <= 8
    assert len(set(searched)) == len(searched)
    assert swept == [picked]
    assert runs[-1][:2] == [str(picked), "1"]
    folder = bench["SIGNOFF_DIR"]
    for code, sweep, *arguments in runs:
        run = f"trim_c{code}_sweep" if sweep == "1" else f"trim_c{code}"
        assert arguments == ["-b", f"{run}.sp"]
        for name in (f"{run}.sp", f"{run}.log"):
            assert os.path.exists(os.path.join(folder, name)), name
    tables = sorted(name for name in os.listdir(folder)
                    if name.startswith("gm_sweep"))
    assert tables == [f"gm_sweep_c{picked}.dat"]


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
    sweep = open(os.path.join(bench["SIGNOFF_DIR"], "trim_c17_sweep.sp")).read()
    assert sweep.splitlines()[3:5] == [".param code=17", ".param sweep=1"]
    assert sweep.splitlines()[5:] == lines[5:]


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
    ("no_table",    "trim_c17_sweep", ["no gm_sweep.dat"]),
    ("stray_table", "trim_c17_sweep", ["no gm_sweep.dat"]),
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
