# ------------------------------------------------------------------
#  test_post_input_gm.py   input-stage gm post script
# ------------------------------------------------------------------
import shutil

import pytest

MODULE = "wgmeas.post_input_gm"


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr, result.stderr


def replace_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.fixture
def input_case(tmp_path, cases):
    folder = tmp_path / "run"
    shutil.copytree(cases / "input_gm_low", folder)
    return folder


# ------------------------------------------------------------------
#  figures
# ------------------------------------------------------------------
def test_figures(input_case, run_post, figures_of):
    result = run_post(MODULE, input_case)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["var_pct", "gm_min_us", "gm_max_us", "gm_mid_us",
                             "gm_bottom_us", "gm_top_us"]

    # the drain sources carry the whole differential current: 0.25 uA at 25 uS
    assert figures["gm_min_us"] == pytest.approx(24.0, abs=1e-4)
    assert figures["gm_max_us"] == pytest.approx(26.4, abs=1e-4)
    assert figures["gm_mid_us"] == pytest.approx(26.4, abs=1e-4)
    assert figures["gm_bottom_us"] == pytest.approx(25.0, abs=1e-4)
    assert figures["gm_top_us"] == pytest.approx(25.2, abs=1e-4)
    assert figures["var_pct"] == pytest.approx(10.0, abs=1e-4)


def test_step_from_meta(input_case, run_post, figures_of, meta_writer):
    meta_writer(input_case / "meta.txt", {"vdd": 3.3, "rng": 0, "dv": 0.02})
    figures = figures_of(run_post(MODULE, input_case).stdout)
    assert figures["gm_mid_us"] == pytest.approx(13.2, abs=1e-4)
    assert figures["var_pct"] == pytest.approx(10.0, abs=1e-4)


def test_mid_follows_vdd(input_case, run_post, figures_of, meta_writer):
    meta_writer(input_case / "meta.txt", {"vdd": 3.0, "rng": 0})
    figures = figures_of(run_post(MODULE, input_case).stdout)
    assert figures["gm_mid_us"] == pytest.approx(26.0, abs=1e-4)


def test_swapped_sign(input_case, run_post):
    path = input_case / "input_gm.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i_pos", "i_xxx").replace("i_neg", "i_pos")
    path.write_text("\n".join(lines).replace("i_xxx", "i_neg") + "\n")
    assert_fails(run_post(MODULE, input_case), "input_gm.dat", "not positive")


def test_one_point_inverted(input_case, run_post):
    replace_text(input_case / "input_gm.dat",
                 "1.22000000e-07  -1.18000000e-07",
                 "-1.18000000e-07  1.22000000e-07")
    assert_fails(run_post(MODULE, input_case), "vcm = 0.65 V", "not positive")


# ------------------------------------------------------------------
#  missing and garbled input
# ------------------------------------------------------------------
@pytest.mark.parametrize("edit, words", [
    (lambda folder: (folder / "input_gm.dat").unlink(),
     ["input_gm.dat", "not found"]),
    (lambda folder: (folder / "meta.txt").unlink(),
     ["meta.txt", "not found"]),
    (lambda folder: (folder / "input_gm.dat").write_text(""),
     ["empty"]),
    (lambda folder: (folder / "meta.txt").write_text("rng = 0\n"),
     ["no line for vdd"]),
    (lambda folder: (folder / "meta.txt").write_text("vdd = 3.3 V\n"),
     ["not a finite plain number"]),
    (lambda folder: replace_text(folder / "input_gm.dat", "1.32000000e-07",
                                 "1.32OOOOOOe-07"),
     ["line 7 is not numeric"]),
    (lambda folder: replace_text(folder / "input_gm.dat", "i_neg", "i(vdnp)"),
     ["missing column i_neg"]),
    (lambda folder: replace_text(folder / "input_gm.dat", "1.25000000e-07",
                                 "nan"),
     ["non-finite"]),
])
def test_bad_input(input_case, run_post, edit, words):
    edit(input_case)
    assert_fails(run_post(MODULE, input_case), *words)


def test_too_few_points(input_case, run_post):
    path = input_case / "input_gm.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    assert_fails(run_post(MODULE, input_case), "fewer than 3")


def test_vdd_outside_sweep(input_case, run_post, meta_writer):
    meta_writer(input_case / "meta.txt", {"vdd": 7.0, "rng": 0})
    assert_fails(run_post(MODULE, input_case), "outside the sweep")


def test_run_folder_must_be_set(run_post):
    assert_fails(run_post(MODULE), "SIGNOFF_DIR")
