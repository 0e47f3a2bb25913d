# ------------------------------------------------------------------
#  test_yield_summary.py   mismatch yield summary of gm_cm samples
# ------------------------------------------------------------------
import csv
import math
import shutil

import pytest

from wgmeas import yield_summary
from wgmeas.table import DataError

CONFIG = "tests/cases/yield/config.toml"
ROW = "gm_flat_mismatch"


@pytest.fixture
def run(tmp_path, cases):
    folder = tmp_path / "run"
    shutil.copytree(cases / "yield" / "run", folder)
    return folder


def summarise(run, samples=None):
    arguments = [str(run), "--config", CONFIG, "--row", ROW,
                 "-o", str(run / "summary.csv")]
    if samples is not None:
        arguments += ["--samples", str(samples)]
    return arguments


def read_summary(path):
    with open(path, newline="") as handle:
        return {int(line["rng"]): line for line in csv.DictReader(handle)}


def set_value(run, where, value):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == ROW and fields[1] == where:
            fields[2] = value
            lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr, result.stderr


# ------------------------------------------------------------------
#  known answer
# ------------------------------------------------------------------
def test_known_summary(run, run_post):
    result = run_post("wgmeas.yield_summary", arguments=summarise(run, 3))
    assert result.returncode == 0, result.stderr
    lines = read_summary(run / "summary.csv")
    assert list(lines) == [0, 1]

    # 9, 21, 12 and 15, 11, 16 against at most 15
    low, high = lines[0], lines[1]
    assert (low["corner"], low["samples"], low["limit"]) == ("tt", "3", "15")
    assert (low["seed_first"], low["seed_last"]) == ("10001", "10003")
    assert int(low["within"]) == 2
    assert float(low["mean_pct"]) == pytest.approx(14.0, abs=1e-3)
    assert float(low["std_pct"]) == pytest.approx(math.sqrt(39), abs=1e-3)
    assert float(low["worst_pct"]) == pytest.approx(21.0)
    assert low["worst_seed"] == "10002"
    assert int(high["within"]) == 2
    assert float(high["mean_pct"]) == pytest.approx(14.0, abs=1e-3)
    assert float(high["std_pct"]) == pytest.approx(math.sqrt(7), abs=1e-3)
    assert float(high["worst_pct"]) == pytest.approx(16.0)
    assert high["worst_seed"] == "10003"
    assert "worst_seed" in result.stdout.splitlines()[0]


def test_worst_follows_the_value(run, run_post):
    set_value(run, "tt rng=0 sample 10002", "12.0")
    set_value(run, "tt rng=0 sample 10003", "21.0")
    set_value(run, "tt rng=1 sample 10001", "16.0")
    set_value(run, "tt rng=1 sample 10003", "15.0")
    result = run_post("wgmeas.yield_summary", arguments=summarise(run))
    assert result.returncode == 0, result.stderr
    lines = read_summary(run / "summary.csv")
    assert lines[0]["worst_seed"] == "10003"
    assert lines[1]["worst_seed"] == "10001"
    assert float(lines[0]["mean_pct"]) == pytest.approx(14.0, abs=1e-3)


def test_line_order_does_not_matter(run, run_post):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    result = run_post("wgmeas.yield_summary", arguments=summarise(run, 3))
    assert result.returncode == 0, result.stderr
    lines = read_summary(run / "summary.csv")
    assert lines[0]["worst_seed"] == "10002"
    assert lines[1]["worst_seed"] == "10003"


def test_tie_goes_to_the_lower_seed():
    samples = [yield_summary.Sample("tt", 0, seed, value)
               for seed, value in ((12, 20.0), (11, 20.0), (13, 5.0))]
    for order in (samples, samples[::-1]):
        line, = yield_summary.summarise(order, 15)
        assert (line["worst_seed"], line["worst_pct"]) == (11, 20.0)
        assert line["within"] == 1


def test_seed_comes_from_the_deck(run, run_post):
    deck = run / "spec" / "gm_cm" / "tt_rng_1_sample_10003" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=10003", "seed=777"))
    result = run_post("wgmeas.yield_summary", arguments=summarise(run))
    assert result.returncode == 0, result.stderr
    lines = read_summary(run / "summary.csv")
    assert lines[1]["worst_seed"] == "777"
    assert lines[1]["seed_first"] == "777"


# ------------------------------------------------------------------
#  missing and garbled input
# ------------------------------------------------------------------
def deck(run, folder="tt_rng_0_sample_10002"):
    return run / "spec" / "gm_cm" / folder / "run.sp"


def values(run):
    return run / "spec" / "values.csv"


@pytest.mark.parametrize("edit, words", [
    (lambda run: values(run).unlink(),
     ["values.csv", "file not found"]),
    (lambda run: values(run).write_text(""),
     ["header is not"]),
    (lambda run: values(run).write_text(
        values(run).read_text().replace("where", "place")),
     ["header is not"]),
    (lambda run: set_value(run, "tt rng=0 sample 10003", "1O.5"),
     ["line 6", "not a finite number"]),
    (lambda run: set_value(run, "tt rng=0 sample 10003", "nan"),
     ["not a finite number"]),
    (lambda run: values(run).write_text(
        values(run).read_text().replace("rng=1 sample 10002", "rng=1 smpl 10002")),
     ["line 8", "is not 'CORNER rng=R sample N'"]),
    (lambda run: values(run).write_text(
        values(run).read_text().replace(",%,schematic\ngm_flat_mismatch,tt rng=1 sample 10001",
                                        ",%\ngm_flat_mismatch,tt rng=1 sample 10001")),
     ["has 4 fields"]),
    (lambda run: values(run).write_text(
        values(run).read_text().replace("sample 10003", "sample 10002")),
     ["appears twice"]),
    (lambda run: values(run).write_text(
        values(run).read_text().replace("gm_flat_mismatch,", "gm_flat_other,")),
     ["no mismatch sample of row gm_flat_mismatch"]),
    (lambda run: deck(run).unlink(),
     ["tt_rng_0_sample_10002", "file not found"]),
    (lambda run: deck(run).write_text("* run at tt\n.temp 27\n"),
     ["0 '.option seed' lines"]),
    (lambda run: deck(run).write_text(".option seed=1\n.option seed=2\n"),
     ["2 '.option seed' lines"]),
])
def test_bad_input(run, run_post, edit, words):
    edit(run)
    result = run_post("wgmeas.yield_summary", arguments=summarise(run))
    assert_fails(result, *words)
    assert not (run / "summary.csv").exists()


def test_sample_count_is_checked(run, run_post):
    assert_fails(run_post("wgmeas.yield_summary", arguments=summarise(run, 4)),
                 "tt rng=0: 3 samples, 4 expected")


def test_one_sample_fails(run, run_post):
    path = values(run)
    kept = [line for line in path.read_text().splitlines()
            if "rng=1 sample 10002" not in line and "rng=1 sample 10003" not in line]
    path.write_text("\n".join(kept) + "\n")
    assert_fails(run_post("wgmeas.yield_summary", arguments=summarise(run)),
                 "tt rng=1: one sample")


@pytest.mark.parametrize("row, words", [
    ("gm_flat_absent", ["no row gm_flat_absent"]),
    ("dc_gain", ["row dc_gain has no lone max"]),
])
def test_row_must_have_a_max(run, run_post, row, words):
    arguments = summarise(run)
    arguments[arguments.index(ROW)] = row
    assert_fails(run_post("wgmeas.yield_summary", arguments=arguments), *words)


def test_bad_configuration(run, run_post, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    for config, words in ((tmp_path / "absent.toml", ["absent.toml", "file not found"]),
                          (garbled, ["garbled.toml"])):
        arguments = summarise(run)
        arguments[arguments.index(CONFIG)] = str(config)
        assert_fails(run_post("wgmeas.yield_summary", arguments=arguments), *words)


def test_limit_is_read_through_the_include():
    spec = yield_summary.find_row(CONFIG, ROW)
    assert yield_summary.row_limit(spec) == (15.0, "gm_cm")
    with pytest.raises(DataError, match="no row"):
        yield_summary.find_row(CONFIG, "startup_ocm")
