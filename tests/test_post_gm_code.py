# ------------------------------------------------------------------
#  test_post_gm_code.py   gm against code, its table and the step
# ------------------------------------------------------------------
import numpy as np
import pytest

from wgmeas import trim_code

DV = 0.01
CODES = np.arange(32)


def rising(target, centre_factor, steps):
    """gm at every code, steps[k] the relative rise from code k to k + 1."""
    values = np.cumprod(np.concatenate([[1.0], 1 + np.asarray(steps)]))
    return values * target * centre_factor / values[16]


def write_run(folder, table_writer, meta_writer, values, rng=1, codes=CODES):
    folder.mkdir(exist_ok=True)
    half = np.asarray(values) * DV / 4
    table_writer(folder / "gm_code.dat", {"code": codes, "i_pos": half + 3e-9,
                                          "i_neg": -half + 3e-9})
    meta_writer(folder / "meta.txt", {"vdd": 3.3, "rng": rng, "dv": DV})
    return folder


@pytest.fixture
def known(tmp_path, table_writer, meta_writer):
    # 1 % a code, 3 % from code 16 to 17 and 2 % from 8 to 9
    steps = np.full(31, 0.01)
    steps[16] = 0.03
    steps[8] = 0.02
    values = rising(100e-6, 1.0, steps)
    return write_run(tmp_path / "run", table_writer, meta_writer, values), values


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr, result.stderr


# ------------------------------------------------------------------
#  known tables
# ------------------------------------------------------------------
def test_known_table(known, run_post, figures_of):
    folder, values = known
    result = run_post("wgmeas.post_gm_code", folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["gm16_us", "code", "step_pct"]
    assert figures["gm16_us"] == pytest.approx(100.0, abs=1e-5)
    assert figures["code"] == 16

    # the larger of the steps on either side
    assert figures["step_pct"] == pytest.approx(3.0, abs=1e-5)

    lines = (folder / "gm_code.csv").read_text().splitlines()
    assert lines[0] == "code,gm_us"
    assert len(lines) == 33
    rows = [line.split(",") for line in lines[1:]]
    assert [int(code) for code, _ in rows] == list(range(32))
    assert [float(value) for _, value in rows] == pytest.approx(values * 1e6, abs=1e-5)


def test_step_below_the_pick(tmp_path, table_writer, meta_writer, run_post, figures_of):
    steps = np.full(31, 0.01)
    steps[8] = 0.025
    values = rising(100e-6, 1.1, steps)
    folder = write_run(tmp_path / "run", table_writer, meta_writer, values)
    figures = figures_of(run_post("wgmeas.post_gm_code", folder).stdout)
    assert figures["gm16_us"] == pytest.approx(110.0, abs=1e-5)
    assert figures["code"] == trim_code.pick_code(1, 110e-6) == 9
    assert figures["step_pct"] == pytest.approx(2.5, abs=1e-5)


@pytest.mark.parametrize("rng, end", [(0, 0), (1, 31)])
def test_step_at_an_end_code(tmp_path, table_writer, meta_writer, run_post,
                             figures_of, rng, end):
    ratios = trim_code.load_map()[rng]
    target = 25e-6 if rng == 0 else 100e-6
    steps = np.linspace(0.01, 0.02, 31)
    values = rising(target, 1 / ratios[end], steps)
    folder = write_run(tmp_path / "run", table_writer, meta_writer, values, rng=rng)
    figures = figures_of(run_post("wgmeas.post_gm_code", folder).stdout)
    assert figures["code"] == end
    expected = steps[0] if end == 0 else steps[30]
    assert figures["step_pct"] == pytest.approx(100 * expected, abs=1e-5)


def test_range_from_meta(known, run_post, figures_of, meta_writer):
    folder, _ = known
    meta_writer(folder / "meta.txt", {"vdd": 3.3, "rng": 0, "dv": DV})
    result = run_post("wgmeas.post_gm_code", folder)
    assert_fails(result, "gm = 0.0001 S in range 0", "below 0")
    assert not (folder / "gm_code.csv").exists()


# ------------------------------------------------------------------
#  garbled or missing tables
# ------------------------------------------------------------------
def test_missing_table(known, run_post):
    folder, _ = known
    (folder / "gm_code.dat").unlink()
    assert_fails(run_post("wgmeas.post_gm_code", folder), "gm_code.dat", "not found")


def test_missing_meta(known, run_post):
    folder, _ = known
    (folder / "meta.txt").unlink()
    assert_fails(run_post("wgmeas.post_gm_code", folder), "meta.txt", "not found")


@pytest.mark.parametrize("garble, words", [
    (lambda lines: lines[:20],                              ["codes are", "not 0 to 31"]),
    (lambda lines: lines[:1],                               ["header only"]),
    (lambda lines: [],                                      ["empty"]),
    (lambda lines: lines[:5] + lines[6:],                   ["codes are"]),
    (lambda lines: lines[:5] + [lines[6]] + lines[6:],      ["codes are"]),
    (lambda lines: [lines[0]] + lines[2:] + [lines[1]],     ["codes are"]),
    (lambda lines: lines[:3] + [lines[3] + " 1e-9"] + lines[4:], ["line 4 has 4 fields"]),
    (lambda lines: lines[:3] + [lines[3].replace("e-", "x-", 1)] + lines[4:], ["line 4 is not numeric"]),
    (lambda lines: [lines[0].replace("i_neg", "i_out")] + lines[1:], ["missing column i_neg"]),
    (lambda lines: [lines[0].replace("i_pos", "i_xxx").replace("i_neg", "i_pos")
                    .replace("i_xxx", "i_neg")] + lines[1:],   ["not positive"]),
])
def test_garbled_table(known, run_post, garble, words):
    folder, _ = known
    path = folder / "gm_code.dat"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert_fails(run_post("wgmeas.post_gm_code", folder), "gm_code.dat", *words)


def test_no_table_after_a_failure(known, run_post):
    folder, _ = known
    (folder / "gm_code.dat").write_text("code i_pos i_neg\n0 nan nan\n")
    assert_fails(run_post("wgmeas.post_gm_code", folder), "non-finite")
    assert not (folder / "gm_code.csv").exists()
