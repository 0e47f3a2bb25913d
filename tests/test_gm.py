# ------------------------------------------------------------------
#  test_gm.py   gm convention, sign and variation
# ------------------------------------------------------------------
import numpy as np
import pytest

from wgmeas import gm, spectrum
from wgmeas.table import DataError

F0 = 100e3


# ------------------------------------------------------------------
#  DC pairs
# ------------------------------------------------------------------
def test_pair_gives_differential_gm():
    # 25 uS over 10 mV is 250 nA differential, 125 nA in VSENSE
    value = gm.gm_pair(62.5e-9, -62.5e-9, 0.01)
    assert value == pytest.approx(25e-6, rel=1e-12)


def test_pair_sign_follows_sense_current():
    assert gm.gm_pair(-62.5e-9, 62.5e-9, 0.01) == pytest.approx(-25e-6)


def test_pair_ignores_common_offset():
    assert gm.gm_pair(1e-6 + 0.25e-6, 1e-6 - 0.25e-6, 0.01) == pytest.approx(100e-6)


def test_sweep_gives_one_gm_per_point():
    vcm = np.array([0.1, 1.65, 3.2])
    i_pos = np.array([0.25e-6, 0.24e-6, 0.26e-6])
    values = gm.gm_sweep(vcm, i_pos, -i_pos, 0.01)
    np.testing.assert_allclose(values, [100e-6, 96e-6, 104e-6])


@pytest.mark.parametrize("i_pos, i_neg, message", [
    ([2e-7, -2e-7, 2e-7], [-2e-7, 2e-7, -2e-7], "not positive"),
    ([2e-7, 1e-7, 2e-7], [-2e-7, 1e-7, -2e-7], "not positive"),
    ([2e-7, 2e-7], [-2e-7, -2e-7, -2e-7], "differ in length"),
])
def test_sweep_rejects(i_pos, i_neg, message):
    with pytest.raises(DataError, match=message):
        gm.gm_sweep([0.1, 1.65, 3.2], i_pos, i_neg, 0.01)


def test_sweep_needs_three_points():
    with pytest.raises(DataError, match="fewer than 3"):
        gm.gm_sweep([0.1, 3.2], [1e-7, 1e-7], [-1e-7, -1e-7], 0.01)


@pytest.mark.parametrize("dv", [0.0, -0.01, np.nan])
def test_pair_rejects_bad_step(dv):
    with pytest.raises(DataError):
        gm.gm_pair(1e-7, -1e-7, dv)


# ------------------------------------------------------------------
#  phasors from a transient record
# ------------------------------------------------------------------
def transient_gm(phase):
    time = np.linspace(0.0, 4 / F0, 4 * 1000 + 1)
    omega = 2 * np.pi * F0
    v_id = 0.01 * np.sin(omega * time)
    i_sense = 0.125e-6 * np.sin(omega * time + phase)
    return gm.gm_phasor(spectrum.fundamental(time, i_sense, F0, 2),
                        spectrum.fundamental(time, v_id, F0, 2))


def test_phasor_gm_in_phase():
    assert transient_gm(0.0) == pytest.approx(25e-6, rel=1e-4)


def test_phasor_gm_inverted():
    assert transient_gm(np.pi) == pytest.approx(-25e-6, rel=1e-4)


def test_phasor_gm_keeps_real_part():
    assert transient_gm(np.pi / 3) == pytest.approx(12.5e-6, rel=1e-4)


def test_phasor_gm_needs_input():
    with pytest.raises(DataError):
        gm.gm_phasor(1e-7 + 0j, 0j)


# ------------------------------------------------------------------
#  variation and targets
# ------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    [104.0, 100.0, 96.0, 98.0],
    [98.0, 96.0, 100.0, 104.0],
    [96.0, 100.0, 104.0, 98.0],
    [100.0, 104.0, 98.0, 96.0],
])
def test_variation_in_any_order(values):
    assert gm.variation_pct(np.array(values) * 1e-6) == pytest.approx(100 * 8 / 96)


def test_flat_variation_is_zero():
    assert gm.variation_pct([25e-6] * 5) == 0.0


@pytest.mark.parametrize("values, message", [
    ([], "no gm values"),
    ([1e-4, np.nan], "non-finite"),
    ([1e-4, np.inf], "non-finite"),
    ([1e-4, 0.0], "non-positive"),
    ([1e-4, -1e-4], "non-positive"),
])
def test_variation_rejects(values, message):
    with pytest.raises(DataError, match=message):
        gm.variation_pct(values)


def test_targets():
    assert gm.target(1) == 100e-6
    assert gm.target(1.0) == 100e-6
    assert gm.target(0) == 25e-6
    with pytest.raises(DataError):
        gm.target(2)
    with pytest.raises(DataError):
        gm.target(0.5)


def test_error_pct():
    assert gm.error_pct(24e-6, 25e-6) == pytest.approx(4.0)
    assert gm.error_pct(110e-6, 100e-6) == pytest.approx(10.0)
