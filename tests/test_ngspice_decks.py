# ------------------------------------------------------------------
#  test_ngspice_decks.py   post scripts and trim on real ngspice output
# ------------------------------------------------------------------
import subprocess

import pytest


def simulate(deck, folder):
    folder.mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr
    return folder


def figures_from(run_post, figures_of, module, folder):
    result = run_post(module, folder)
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout)


def test_gm_cm_deck(tmp_path, cases, run_post, figures_of):
    folder = simulate(cases / "decks" / "gm_cm.sp", tmp_path / "run")
    figures = figures_from(run_post, figures_of, "wgmeas.post_gm_cm", folder)
    # 100 uS x (0.63 + 0.024 x 16), 1 + 0.1 x 1.55^2 at the sweep ends
    assert figures["gm_mid_us"] == pytest.approx(101.4, abs=1e-4)
    assert figures["gm_min_us"] == pytest.approx(101.4, abs=1e-4)
    assert figures["gm_max_us"] == pytest.approx(101.4 * 1.24025, abs=1e-4)
    assert figures["var_pct"] == pytest.approx(24.025, abs=1e-4)


def test_cm_samples_on_ramp(tmp_path, cases, run_post, figures_of):
    deck = tmp_path / "cm_samples.sp"
    include = cases.parent.parent / "benches" / "cm_samples.inc"
    text = (cases / "decks" / "cm_samples.sp").read_text()
    deck.write_text(text.replace(".include cm_samples.inc", f'.include "{include}"'))
    folder = simulate(deck, tmp_path / "run")
    figures = figures_from(run_post, figures_of, "wgmeas.post_gm_cm", folder)
    # the CM-driven offset cancels; without the straddling mean the ramp
    # would read 100 - 2 x 2 uA/V x 25 mV / 10 mV = 90 uS
    assert figures["gm_mid_us"] == pytest.approx(100.0, abs=1e-3)
    assert figures["gm_min_us"] == pytest.approx(100.0, abs=1e-3)
    assert figures["gm_max_us"] == pytest.approx(100.0, abs=1e-3)
    assert figures["var_pct"] == pytest.approx(0.0, abs=1e-3)


def test_thd_deck(tmp_path, cases, run_post, figures_of):
    folder = simulate(cases / "decks" / "thd.sp", tmp_path / "run")
    figures = figures_from(run_post, figures_of, "wgmeas.post_thd", folder)
    amplitude = 0.05
    for label, vcm in (("cm_lo", 0.3), ("cm_mid", 1.65), ("cm_hi", 3.0)):
        cubic = 8 * 2 * vcm / 3.3
        third = cubic * amplitude ** 2 / 4
        expected = 100 * third / (1 + 3 * third)
        assert figures[f"thd_pct_{label}"] == pytest.approx(expected, abs=0.005)
    assert figures["thd_pct"] == figures["thd_pct_cm_hi"]


def test_func_deck(tmp_path, cases, run_post, figures_of):
    folder = simulate(cases / "decks" / "func.sp", tmp_path / "run")
    figures = figures_from(run_post, figures_of, "wgmeas.post_func", folder)
    gm_us = 25 * (0.63 + 0.024 * 16) * (1 + 0.1 * 0.45 ** 2)
    assert figures["gm_us"] == pytest.approx(gm_us, rel=1e-4)
    assert figures["gm_err_pct"] == pytest.approx(100 * (gm_us / 25 - 1), abs=0.01)
    assert figures["ocm_err_mv"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("rng, gm_us", [(1, 99.0), (0, 24.75)])
def test_trim_on_ngspice(tmp_path, cases, run_post, figures_of, rng, gm_us):
    header = tmp_path / "header.sp"
    header.write_text(f"* corner header\n.temp 27\n.param vdd=3.3\n"
                      f".param rng={rng}\n")
    folder = tmp_path / "run"
    folder.mkdir()
    result = run_post("wgmeas.trim", folder, ["tests/cases/trim/body.sp"], {
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(cases / "decks" / "wg_fake.sp"),
        "SIGNOFF_RNG":     str(rng),
        "SIGNOFF_VDD":     "3.3",
    })
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # 1.014 of target at code 16, which the map trims with code 15, where
    # the stand-in gives 0.99 of target
    assert figures["code"] == 15
    assert figures["gm16_us"] == pytest.approx(gm_us / 0.99 * 1.014, abs=1e-4)
    assert figures["gm_us"] == pytest.approx(gm_us, abs=1e-4)
    assert figures["err_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["var_pct"] == pytest.approx(24.025, abs=1e-4)
    assert sorted(path.name for path in folder.glob("trim_c*.sp")) == [
        "trim_c15_sweep.sp", "trim_c16.sp"]
    assert [path.name for path in folder.glob("gm_sweep*.dat")] == ["gm_sweep_c15.dat"]


@pytest.mark.parametrize("rng, target", [(1, 100.0), (0, 25.0)])
def test_gm_code_deck(tmp_path, cases, run_post, figures_of, rng, target):
    deck = tmp_path / "gm_code.sp"
    text = (cases / "decks" / "gm_code.sp").read_text()
    text = text.replace(".include wg_fake.sp", f'.include "{cases / "decks" / "wg_fake.sp"}"')
    deck.write_text(text.replace(".param vdd=3.3 rng=1", f".param vdd=3.3 rng={rng}"))
    folder = simulate(deck, tmp_path / "run")
    figures = figures_from(run_post, figures_of, "wgmeas.post_gm_code", folder)

    # the stand-in gives target x (0.63 + 0.024 x code) at every code
    values = [target * (0.63 + 0.024 * code) for code in range(32)]
    assert figures["gm16_us"] == pytest.approx(values[16], abs=1e-4)
    assert figures["code"] == 15
    assert figures["step_pct"] == pytest.approx(100 * 0.024 / (0.63 + 0.024 * 14), abs=1e-4)
    lines = (folder / "gm_code.csv").read_text().splitlines()
    assert lines[0] == "code,gm_us"
    assert [float(line.split(",")[1]) for line in lines[1:]] == pytest.approx(values, abs=1e-5)
