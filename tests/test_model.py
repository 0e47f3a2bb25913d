# ------------------------------------------------------------------
#  test_model.py   model fit, worst point, bench plumbing, OSDI run
# ------------------------------------------------------------------
import os
import subprocess

import numpy as np
import pytest

from wgmeas import model, model_fit
from wgmeas.model_fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT_UA = 5.8

KNOWN = {
    "xp": 2.05, "wp": 0.15, "kp": 110.0, "np": 1.6, "s0": 0.06, "s1": 0.05,
    "d1": 0.09, "d2": -0.10, "rho": 0.015, "cn": 0.975, "cd": 0.04, "nc": 50.0,
    "ce": 0.02,
    "gp": 95e-6, "qp": 1.2, "ap": 0.54, "gn": 93e-6, "qn": 3.5, "an": 0.56,
    "vn": 0.71, "wn": 0.07,
}


def synthetic_sweep(parameters, code, vdd=3.3):
    """gm and probed currents of one sweep, sampled as the bench samples."""
    x = np.linspace(0.1, vdd - 0.1, 62)
    x2 = model_fit.second_cm(x)
    r = model_fit.code_ratio(code)
    values = model_fit.gm_sampled(parameters, x, x2, r)
    first = model_fit.currents(parameters, x, r)
    second = model_fit.currents(parameters, x2, r)
    i_p = 0.5 * (first[0] + second[0]) * UNIT_UA
    i_n = 0.5 * (first[1] + second[1]) * UNIT_UA
    return x, values, i_n, i_p


# ------------------------------------------------------------------
#  fit on synthetic data
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def fitted():
    sweeps = {code: synthetic_sweep(KNOWN, code) for code in model.FIT_CODES}
    return model_fit.fit(sweeps, 3.3)


def test_fit_recovers_unit_current(fitted):
    _, unit = fitted
    assert unit == pytest.approx(UNIT_UA, rel=0.01)


@pytest.mark.parametrize("name, tolerance", [
    ("gp", 0.03), ("gn", 0.03), ("ap", 0.05), ("an", 0.05), ("cn", 0.03),
    ("xp", 0.03), ("vn", 0.03), ("rho", 0.2), ("d1", 0.3), ("cd", 0.3),
])
def test_fit_recovers_parameters(fitted, name, tolerance):
    parameters, _ = fitted
    assert parameters[name] == pytest.approx(KNOWN[name], rel=tolerance)


def test_fit_predicts_code_it_did_not_see(fitted):
    parameters, _ = fitted
    x, values, _, _ = synthetic_sweep(KNOWN, 0)
    predicted = model_fit.gm_sampled(parameters, x, model_fit.second_cm(x),
                                     model_fit.code_ratio(0))
    assert model_fit.worst_error_pct(predicted, values) < 0.5


def p_share_at_half_takeover(parameters, code):
    x = np.linspace(1.0, 3.2, 4401)
    r = model_fit.code_ratio(code)
    i_p, i_n = model_fit.currents(parameters, x, r)
    where = np.nonzero(i_n >= 0.5 * r)[0][0]
    return i_p[where] / r


def test_loop_offset_moves_the_takeover_with_the_tail_current():
    # an offset that does not scale with the tail current weighs more at
    # a low code, so the N pair reaches half its current sooner there
    plain = dict(KNOWN, s0=0.0, s1=0.0, d1=0.0, d2=0.0, rho=1e-4)
    assert p_share_at_half_takeover(plain, 0) == pytest.approx(
        p_share_at_half_takeover(plain, 31), abs=2e-3)
    offset = dict(plain, d1=0.1)
    assert (p_share_at_half_takeover(offset, 0)
            > p_share_at_half_takeover(offset, 31) + 0.01)


def test_clamp_passes_its_share_of_the_excess():
    x = np.array([3.1])
    r = np.array([1.0])
    tight = dict(KNOWN, ce=0.0)
    _, clamped = model_fit.currents(tight, x, r)
    _, free = model_fit.currents(dict(tight, cn=10.0), x, r)
    _, leaky = model_fit.currents(KNOWN, x, r)
    excess = free[0] - (KNOWN["cn"] + KNOWN["cd"])
    assert clamped[0] == pytest.approx(KNOWN["cn"] + KNOWN["cd"], rel=0.02)
    assert leaky[0] - clamped[0] == pytest.approx(KNOWN["ce"] * excess, rel=0.05)


def test_fit_tells_ranges_apart():
    # a fit of the low range gives a quarter of the high range's gm
    low = dict(KNOWN, gp=KNOWN["gp"] / 4, gn=KNOWN["gn"] / 4)
    sweeps = {code: synthetic_sweep(low, code) for code in model.FIT_CODES}
    parameters, _ = model_fit.fit(sweeps, 3.3)
    assert parameters["gp"] == pytest.approx(low["gp"], rel=0.03)
    assert parameters["gn"] == pytest.approx(low["gn"], rel=0.03)


def test_dac_law_at_the_design_centre_and_ends():
    assert model_fit.code_ratio(16) == pytest.approx(1.0)
    assert model_fit.code_ratio(0) == pytest.approx(32 / 48)
    assert model_fit.code_ratio(31) == pytest.approx(63 / 48)


# ------------------------------------------------------------------
#  garbled and missing inputs
# ------------------------------------------------------------------
def good_sweeps():
    return {code: synthetic_sweep(KNOWN, code) for code in model.FIT_CODES}


def test_fit_needs_the_mid_code():
    sweeps = good_sweeps()
    del sweeps[16]
    sweeps[0] = synthetic_sweep(KNOWN, 0)
    with pytest.raises(FitError, match="code 16"):
        model_fit.fit(sweeps, 3.3)


def test_fit_needs_two_codes():
    sweeps = good_sweeps()
    del sweeps[31]
    with pytest.raises(FitError, match="at least one other code"):
        model_fit.fit(sweeps, 3.3)


@pytest.mark.parametrize("column, value, message", [
    (1, np.nan, "non-finite"),
    (1, -1e-6, "gm is not positive"),
    (3, 0.0, "P-pair current is not positive"),
])
def test_fit_refuses_bad_values(column, value, message):
    sweeps = good_sweeps()
    columns = [np.array(part, dtype=float) for part in sweeps[31]]
    columns[column][5] = value
    sweeps[31] = tuple(columns)
    with pytest.raises(FitError, match=message):
        model_fit.fit(sweeps, 3.3)


def test_fit_refuses_columns_of_unequal_length():
    sweeps = good_sweeps()
    x, values, i_n, i_p = sweeps[16]
    sweeps[16] = (x, values[:-1], i_n, i_p)
    with pytest.raises(FitError, match="differ in length"):
        model_fit.fit(sweeps, 3.3)


def test_fit_refuses_a_sweep_without_handover():
    sweeps = good_sweeps()
    x, values, i_n, i_p = sweeps[16]
    sweeps[16] = (x, values, i_n, np.full_like(i_p, UNIT_UA))
    with pytest.raises(FitError, match="never falls"):
        model_fit.fit(sweeps, 3.3)


@pytest.mark.parametrize("limit, i_open, cm_push, message", [
    (-1e-5, -2.5e-8, 0.03, "limit"),
    (1e-5, 2.5e-8, 0.03, "output conductance"),
    (1e-5, -2.5e-8, -0.03, "not upwards"),
    (1e-5, -2.5e-8, 100.0, "common-mode conductance"),
    (float("nan"), -2.5e-8, 0.03, "limit"),
])
def test_output_parameters_refuse_bad_values(limit, i_open, cm_push, message):
    with pytest.raises(FitError, match=message):
        model_fit.output_parameters(KNOWN, 3.3, limit, i_open, cm_push, 1e-6)


def test_output_parameters_from_the_output_run():
    values = model_fit.output_parameters(KNOWN, 3.3, limit=1.1e-5,
                                         i_open=-2.5e-8, cm_push=0.028,
                                         cm_current=1e-6)
    assert values["go"] == pytest.approx(5e-8)
    assert values["gc"] == pytest.approx(1e-6 / 0.028 - 5e-8)
    i_p, i_n = model_fit.currents(KNOWN, np.array([1.65]), np.array([1.0]))
    assert values["il"] * (i_p[0] + i_n[0]) == pytest.approx(2.2e-5)


def test_sweep_reader_refuses_a_garbled_table(tmp_path, table_writer):
    bench = model.Bench(tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", 1, 3.3)
    path = tmp_path / "transistors_c16_gm_sweep.dat"
    table_writer(path, {"vcm": [0.1, 0.15, 0.2], "i_pos": [1e-7, 1e-7, 1e-7],
                        "i_neg": [-1e-7, -1e-7, -1e-7]})
    text = path.read_text().splitlines()
    text[2] = text[2].replace("e-07", "e-0x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(model.table.DataError, match="not numeric"):
        bench.read_sweep("transistors_c16", probes=False)


def test_sweep_reader_needs_the_pair_currents(tmp_path, table_writer):
    bench = model.Bench(tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", 1, 3.3)
    table_writer(tmp_path / "transistors_c16_gm_sweep.dat",
                 {"vcm": [0.1, 0.15, 0.2], "i_pos": [1e-7, 1e-7, 1e-7],
                  "i_neg": [-1e-7, -1e-7, -1e-7]})
    with pytest.raises(model.table.DataError, match="file not found"):
        bench.read_sweep("transistors_c16", probes=True)


def test_deck_loads_the_model_in_its_control_section(tmp_path):
    bench = model.Bench(tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", 1, 3.3)
    text = bench.deck("t", "* body\n.control\nset num_threads=1\n.endc\n.end\n",
                      bench.model_cells(), 0, False, ["pre_osdi m.osdi"])
    lines = text.splitlines()
    assert lines[lines.index(".control") + 1] == "pre_osdi m.osdi"
    assert ".param code=0" in lines and ".param probes=0" in lines
    with pytest.raises(model.SimulationError, match="one .control"):
        bench.deck("t", "* body\n.end\n", [], 0, False)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_RNG": "2"}, "neither 0 nor 1"),
    ({"SIGNOFF_RNG": "1", "SIGNOFF_VDD": "3.3"}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_RNG": "1"}, "SIGNOFF_VDD is not set"),
])
def test_bench_refuses_a_bad_environment(tmp_path, run_post, environment,
                                         message):
    result = run_post("wgmeas.model", folder=tmp_path, environment=environment)
    assert result.returncode != 0
    assert message in result.stderr
    assert "gm_err_pct" not in result.stdout


def test_bench_fails_without_ngspice(tmp_path, run_post):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    result = run_post("wgmeas.model", folder=tmp_path, environment={
        "PATH": str(tmp_path), "SIGNOFF_RNG": "1", "SIGNOFF_VDD": "3.3",
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header)})
    assert result.returncode != 0
    assert "ngspice not found" in result.stderr
    assert "gm_err_pct" not in result.stdout


def test_records_fail_without_a_card(tmp_path, run_post):
    osdi = tmp_path / "woodgrain.osdi"
    osdi.write_text("")
    folder = tmp_path / "run" / "spec" / "model" / "tt_rng_0"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    (folder / "woodgrain_model.spice").write_text("* card\n")
    result = run_post("wgmeas.model_records",
                      arguments=[str(tmp_path / "run"), str(osdi),
                                 str(tmp_path / "out")])
    assert result.returncode != 0
    assert "tt_rng_1" in result.stderr


# ------------------------------------------------------------------
#  worst point
# ------------------------------------------------------------------
def test_worst_point_takes_the_larger_deviation_either_side():
    transistor = np.array([100.0, 100.0, 100.0])
    assert model_fit.worst_error_pct([102.0, 97.0, 100.0], transistor) == pytest.approx(3.0)
    assert model_fit.worst_error_pct([97.0, 102.0, 100.0], transistor) == pytest.approx(3.0)


def test_worst_point_is_relative_to_the_transistors():
    assert model_fit.worst_error_pct([100.0], [97.0]) == pytest.approx(100 * 3 / 97)
    assert model_fit.worst_error_pct([97.0], [100.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("model_values, transistor, message", [
    ([1.0, 2.0], [1.0], "differ in length"),
    ([], [], "differ in length or are empty"),
    ([1.0, np.nan], [1.0, 1.0], "non-finite"),
    ([1.0, 1.0], [1.0, 0.0], "not positive"),
])
def test_worst_point_refuses_bad_input(model_values, transistor, message):
    with pytest.raises(FitError, match=message):
        model_fit.worst_error_pct(model_values, transistor)


# ------------------------------------------------------------------
#  compiled model in ngspice
# ------------------------------------------------------------------
OP_DECK = """* woodgrain model operating point
.include "{card}"
.include "{wrapper}"
Vdd    vdd   0     3.3
Vcm    cm    0     {cm}
Vid    vid   0     0
Ep     inp   cm    vid 0  0.5
En     inn   cm    vid 0  -0.5
Vvcm   vcm   0     1.65
Iref   0     iref  10u
Vrng   range 0     {range_v}
Vt4    t4    0     {t4}
XDUT   vdd 0 inp inn outp outn vcm iref range t4 0 0 0 0  woodgrain
Vsense outp  outn  0
.control
pre_osdi {osdi}
set num_threads=1
dc Vid -1m 1m 2m
let gm = 2*(i(vsense)[1] - i(vsense)[0])/2m
echo "gm_op = $&gm"
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    model.compile_model(str(folder))
    return folder


@pytest.mark.parametrize("cm, code, rng", [
    (1.65, 16, 1), (0.3, 16, 1), (2.2, 16, 1), (1.65, 0, 1), (2.9, 0, 0),
])
def test_compiled_model_gives_the_fitted_gm(compiled, cm, code, rng):
    folder = compiled
    suffix = model.SUFFIX[rng]
    fitted = {name: KNOWN[name] for name in model_fit.LAW_NAMES + model_fit.CURRENT_NAMES}
    output = {"il": 2e-5, "go": 5e-8, "gc": 3e-5}
    shared = {"n0": model_fit.N0, "iref0": 10e-6, "rin": 1e5}
    rows = model.parameter_rows(fitted, output, shared, rng)
    model.write_parameters(str(folder), rows, "tt", rng)
    deck = folder / f"op_{cm}_{code}_{rng}.sp"
    deck.write_text(OP_DECK.format(
        card=folder / "woodgrain_model.spice", wrapper=model.WRAPPER,
        osdi=folder / model.OSDI, cm=cm, range_v=3.3 * rng,
        t4=3.3 if code >= 16 else 0))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("gm_op")]
    assert lines, result.stdout
    measured = float(lines[-1].split("=")[1])
    expected = model_fit.gm_model(KNOWN, np.array([cm]),
                                  model_fit.code_ratio(code))[0]
    assert suffix in ("lo", "hi")
    assert measured == pytest.approx(expected, rel=2e-3)
