# ------------------------------------------------------------------
#  test_post_scripts.py   post scripts run as subprocesses
# ------------------------------------------------------------------
import shutil

import numpy as np
import pytest

F0 = 100e3
PERIODS = 4
OMEGA = 2 * np.pi * F0


def uneven_time(periods=PERIODS + 2, points_per_period=500, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.0, size=periods * points_per_period)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * (periods / F0 / time[-1])


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr, result.stderr


def replace_text(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


def keep_lines(path, count):
    path.write_text("\n".join(path.read_text().splitlines()[:count]) + "\n")


# ------------------------------------------------------------------
#  gm over input common mode
# ------------------------------------------------------------------
@pytest.fixture
def gm_case(tmp_path, cases):
    folder = tmp_path / "run"
    shutil.copytree(cases / "gm_cm_high", folder)
    return folder


def test_gm_cm_figures(gm_case, run_post, figures_of):
    result = run_post("wgmeas.post_gm_cm", gm_case)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["var_pct", "gm_min_us", "gm_max_us", "gm_mid_us"]
    assert figures["var_pct"] == pytest.approx(100 * 8 / 96, abs=1e-4)
    assert figures["gm_min_us"] == pytest.approx(96.0, abs=1e-4)
    assert figures["gm_max_us"] == pytest.approx(104.0, abs=1e-4)
    assert figures["gm_mid_us"] == pytest.approx(100.0, abs=1e-4)


def test_gm_cm_step_from_meta(gm_case, run_post, figures_of, meta_writer):
    meta_writer(gm_case / "meta.txt", {"rng": 1, "vdd": 3.3, "dv": 0.02})
    figures = figures_of(run_post("wgmeas.post_gm_cm", gm_case).stdout)
    assert figures["gm_mid_us"] == pytest.approx(50.0, abs=1e-4)
    assert figures["var_pct"] == pytest.approx(100 * 8 / 96, abs=1e-4)


def test_gm_cm_mid_follows_vdd(gm_case, run_post, figures_of, meta_writer):
    meta_writer(gm_case / "meta.txt", {"rng": 1, "vdd": 2.3})
    figures = figures_of(run_post("wgmeas.post_gm_cm", gm_case).stdout)
    assert figures["gm_mid_us"] == pytest.approx(97.5, abs=1e-4)


def test_gm_cm_swapped_sign(gm_case, run_post):
    path = gm_case / "gm_cm.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i_pos", "i_xxx").replace("i_neg", "i_pos")
    path.write_text("\n".join(lines).replace("i_xxx", "i_neg") + "\n")
    assert_fails(run_post("wgmeas.post_gm_cm", gm_case), "not positive")


def test_gm_cm_vdd_outside_sweep(gm_case, run_post, meta_writer):
    meta_writer(gm_case / "meta.txt", {"rng": 1, "vdd": 7.0})
    assert_fails(run_post("wgmeas.post_gm_cm", gm_case), "outside the sweep")


@pytest.mark.parametrize("edit, words", [
    (lambda folder: (folder / "gm_cm.dat").unlink(),
     ["gm_cm.dat", "not found"]),
    (lambda folder: (folder / "meta.txt").unlink(),
     ["meta.txt", "not found"]),
    (lambda folder: (folder / "gm_cm.dat").write_text(""),
     ["empty"]),
    (lambda folder: (folder / "meta.txt").write_text("rng = 1\n"),
     ["no line for vdd"]),
    (lambda folder: (folder / "meta.txt").write_text("vdd: 3.3\n"),
     ["not 'name = value'"]),
    (lambda folder: replace_text(folder / "gm_cm.dat", "2.48000000e-07",
                                 "2.48O00000e-07"),
     ["line 5 is not numeric"]),
    (lambda folder: replace_text(folder / "gm_cm.dat", "i_neg", "i(vsense)"),
     ["missing column i_neg"]),
    (lambda folder: keep_lines(folder / "gm_cm.dat", 3),
     ["fewer than 3"]),
])
def test_gm_cm_bad_input(gm_case, run_post, edit, words):
    edit(gm_case)
    assert_fails(run_post("wgmeas.post_gm_cm", gm_case), *words)


def test_run_folder_must_be_set(run_post):
    assert_fails(run_post("wgmeas.post_gm_cm"), "SIGNOFF_DIR")


# ------------------------------------------------------------------
#  THD
# ------------------------------------------------------------------
def write_thd(folder, table_writer, label, thd_pct, seed=7):
    time = uneven_time(seed=seed)
    fundamental = 0.25e-6
    current = fundamental * (np.sin(OMEGA * time)
                             + thd_pct / 100 * np.sin(3 * OMEGA * time + 0.4))
    table_writer(folder / f"thd_{label}.dat",
                 {"time": time, "i(vsense)": current - 2e-9})


@pytest.fixture
def thd_case(tmp_path, meta_writer):
    folder = tmp_path / "run"
    folder.mkdir()
    meta_writer(folder / "meta.txt", {"rng": 1, "f0": F0, "periods": PERIODS,
                                      "labels": "cm_lo,cm_mid,cm_hi"})
    return folder


@pytest.mark.parametrize("levels", [(0.9, 0.3, 0.5), (0.3, 0.5, 0.9),
                                    (0.5, 0.9, 0.3)])
def test_thd_worst_label(thd_case, table_writer, run_post, figures_of, levels):
    labels = ["cm_lo", "cm_mid", "cm_hi"]
    for seed, (label, level) in enumerate(zip(labels, levels)):
        write_thd(thd_case, table_writer, label, level, seed=seed)
    result = run_post("wgmeas.post_thd", thd_case)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == [f"thd_pct_{label}" for label in labels] + ["thd_pct"]
    for label, level in zip(labels, levels):
        assert figures[f"thd_pct_{label}"] == pytest.approx(level, abs=0.01)
    assert figures["thd_pct"] == pytest.approx(0.9, abs=0.01)


def test_thd_missing_label(thd_case, table_writer, run_post):
    write_thd(thd_case, table_writer, "cm_lo", 0.5)
    write_thd(thd_case, table_writer, "cm_hi", 0.5)
    assert_fails(run_post("wgmeas.post_thd", thd_case), "cm_mid")


def test_thd_unlisted_label(thd_case, table_writer, run_post):
    for label in ("cm_lo", "cm_mid", "cm_hi", "cm_top"):
        write_thd(thd_case, table_writer, label, 0.5)
    assert_fails(run_post("wgmeas.post_thd", thd_case), "thd_cm_top.dat")


def test_thd_no_record(thd_case, run_post):
    assert_fails(run_post("wgmeas.post_thd", thd_case), "no thd_*.dat")


def test_thd_needs_labels(thd_case, table_writer, run_post, meta_writer):
    meta_writer(thd_case / "meta.txt", {"f0": F0, "periods": PERIODS})
    write_thd(thd_case, table_writer, "cm_mid", 0.5)
    assert_fails(run_post("wgmeas.post_thd", thd_case), "no line for labels")


@pytest.mark.parametrize("edit, words", [
    (lambda path: replace_text(path, "i(vsense)", "i(vout)"),
     ["thd_cm_mid.dat", "missing column i(vsense)"]),
    (lambda path: path.write_text(""),
     ["thd_cm_mid.dat", "empty"]),
    (lambda path: replace_text(path, "e-07", "e-07 ?"),
     ["thd_cm_mid.dat", "fields"]),
    (lambda path: keep_lines(path, 800),
     ["thd_cm_mid.dat", "too short"]),
])
def test_thd_bad_record(thd_case, table_writer, run_post, edit, words):
    for label in ("cm_lo", "cm_mid", "cm_hi"):
        write_thd(thd_case, table_writer, label, 0.5)
    edit(thd_case / "thd_cm_mid.dat")
    assert_fails(run_post("wgmeas.post_thd", thd_case), *words)


def test_thd_non_monotonic_time(thd_case, table_writer, run_post):
    for label in ("cm_lo", "cm_mid", "cm_hi"):
        write_thd(thd_case, table_writer, label, 0.5)
    path = thd_case / "thd_cm_hi.dat"
    lines = path.read_text().splitlines()
    lines[2000], lines[2001] = lines[2001], lines[2000]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("wgmeas.post_thd", thd_case), "thd_cm_hi.dat",
                 "not monotonic")


# ------------------------------------------------------------------
#  transient function
# ------------------------------------------------------------------
def write_func(folder, table_writer, meta_writer, gm, rng, phase=0.0,
               vcm=1.65, ocm_peak=2e-3):
    time = uneven_time(seed=11)
    v_id = 0.05 * np.sin(OMEGA * time)
    current = gm / 2 * 0.05 * np.sin(OMEGA * time + phase)
    # a larger output-CM excursion before the window must not count
    ocm = vcm + ocm_peak * np.cos(2 * OMEGA * time)
    ocm[time < 1.5 / F0] += 0.05
    table_writer(folder / "func.dat", {"time": time, "v(vid)": v_id,
                                       "i(vsense)": current, "v(ocm)": ocm})
    meta_writer(folder / "meta.txt", {"rng": rng, "f0": F0,
                                      "periods": PERIODS, "vcm": vcm})


@pytest.mark.parametrize("gm, rng, error", [
    (25e-6, 0, 0.0),
    (24e-6, 0, 4.0),
    (110e-6, 1, 10.0),
    (95e-6, 1, 5.0),
])
def test_func_figures(tmp_path, table_writer, meta_writer, run_post,
                      figures_of, gm, rng, error):
    write_func(tmp_path, table_writer, meta_writer, gm, rng)
    result = run_post("wgmeas.post_func", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["gm_us", "gm_err_pct", "ocm_err_mv"]
    assert figures["gm_us"] == pytest.approx(gm * 1e6, rel=1e-4)
    assert figures["gm_err_pct"] == pytest.approx(error, abs=0.01)
    assert figures["ocm_err_mv"] == pytest.approx(2.0, abs=0.01)


def test_func_inverted_output(tmp_path, table_writer, meta_writer, run_post):
    write_func(tmp_path, table_writer, meta_writer, 25e-6, 0, phase=np.pi)
    assert_fails(run_post("wgmeas.post_func", tmp_path), "not positive")


def test_func_unknown_range(tmp_path, table_writer, meta_writer, run_post):
    write_func(tmp_path, table_writer, meta_writer, 25e-6, 2)
    assert_fails(run_post("wgmeas.post_func", tmp_path), "rng = 2")


@pytest.mark.parametrize("column", ["time", "v(vid)", "i(vsense)", "v(ocm)"])
def test_func_missing_column(tmp_path, table_writer, meta_writer, run_post,
                             column):
    write_func(tmp_path, table_writer, meta_writer, 25e-6, 0)
    path = tmp_path / "func.dat"
    replace_text(path, column, "v(other)")
    assert_fails(run_post("wgmeas.post_func", tmp_path),
                 f"missing column {column}")


@pytest.mark.parametrize("name", ["rng", "f0", "periods", "vcm"])
def test_func_missing_meta(tmp_path, table_writer, meta_writer, run_post, name):
    write_func(tmp_path, table_writer, meta_writer, 25e-6, 0)
    path = tmp_path / "meta.txt"
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith(name + " ")]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("wgmeas.post_func", tmp_path), f"no line for {name}")


def test_func_nan_sample(tmp_path, table_writer, meta_writer, run_post):
    write_func(tmp_path, table_writer, meta_writer, 25e-6, 0)
    path = tmp_path / "func.dat"
    lines = path.read_text().splitlines()
    fields = lines[-5].split()
    fields[2] = "nan"
    lines[-5] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("wgmeas.post_func", tmp_path), "non-finite")
