# ------------------------------------------------------------------
#  test_spectrum.py   harmonics of non-uniform transient records
# ------------------------------------------------------------------
import numpy as np
import pytest

from wgmeas import spectrum
from wgmeas.table import DataError

F0 = 100e3
PERIOD = 1 / F0


def uneven_time(periods, points_per_period=600, seed=1):
    """Time points with steps spread over a 1:10 range, like ngspice."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1, 1.0, size=int(periods * points_per_period))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * (periods * PERIOD / time[-1])


def tone(time, amplitudes, phases=None):
    phases = phases or [0.0] * len(amplitudes)
    omega = 2 * np.pi * F0
    return sum(amplitude * np.cos((index + 1) * omega * time + phase)
               for index, (amplitude, phase)
               in enumerate(zip(amplitudes, phases)))


# ------------------------------------------------------------------
#  THD
# ------------------------------------------------------------------
def test_third_harmonic_of_one_percent():
    time = uneven_time(6)
    values = 3e-6 + tone(time, [1e-6, 0.0, 1e-8])
    assert spectrum.thd_pct(time, values, F0, 4) == pytest.approx(1.0, abs=0.01)


def test_harmonics_add_as_root_sum_of_squares():
    time = uneven_time(5, seed=2)
    values = tone(time, [2.0, 0.012, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.016],
                  [0.3, 1.1, 0, 0, 0, 0, 0, 0, -0.7])
    # 0.6 % and 0.8 % of the fundamental make 1.0 %
    assert spectrum.thd_pct(time, values, F0, 3) == pytest.approx(1.0, abs=0.01)


def test_tenth_harmonic_is_not_counted():
    time = uneven_time(4, points_per_period=2000, seed=3)
    values = tone(time, [1.0] + [0.0] * 8 + [0.05])
    assert spectrum.thd_pct(time, values, F0, 2) < 0.01


def test_only_last_periods_count():
    time = uneven_time(8, seed=4)
    values = tone(time, [1.0, 0.0, 0.01])
    early = time < 4 * PERIOD
    values[early] += 0.5 * np.cos(2 * 2 * np.pi * F0 * time[early])
    assert spectrum.thd_pct(time, values, F0, 4) == pytest.approx(1.0, abs=0.01)


# ------------------------------------------------------------------
#  phasors
# ------------------------------------------------------------------
def test_fundamental_keeps_amplitude_and_phase():
    time = uneven_time(4, seed=5)
    values = tone(time, [0.125e-6], [0.6])
    phasor = spectrum.fundamental(time, values, F0, 2)
    assert abs(phasor) == pytest.approx(0.125e-6, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.6, abs=1e-4)


def test_window_is_whole_periods_on_a_power_of_two_grid():
    time = uneven_time(5, points_per_period=1000)
    grid, samples = spectrum.window(time, np.sin(time), F0, 3)
    points = grid.size // 3
    assert grid.size == 3 * points
    assert points >= 256 and points & (points - 1) == 0
    assert grid[-1] + (grid[1] - grid[0]) == pytest.approx(time[-1])
    assert grid[0] == pytest.approx(time[-1] - 3 * PERIOD)


# ------------------------------------------------------------------
#  bad records
# ------------------------------------------------------------------
def test_too_short_record():
    time = uneven_time(3)
    with pytest.raises(DataError, match="too short"):
        spectrum.thd_pct(time, tone(time, [1.0]), F0, 4)


def test_non_monotonic_time():
    time = uneven_time(5)
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(DataError, match="not monotonic"):
        spectrum.thd_pct(time, tone(time, [1.0]), F0, 4)


def test_coarse_record():
    time = np.linspace(0, 5 * PERIOD, 5 * 20 + 1)
    with pytest.raises(DataError, match="time step"):
        spectrum.thd_pct(time, tone(time, [1.0]), F0, 4)


def test_no_fundamental():
    time = uneven_time(5)
    with pytest.raises(DataError, match="no fundamental"):
        spectrum.thd_pct(time, np.full(time.size, 2.0), F0, 4)


@pytest.mark.parametrize("f0, periods", [(0.0, 4), (-F0, 4), (F0, 0), (F0, 2.5)])
def test_bad_settings(f0, periods):
    time = uneven_time(5)
    with pytest.raises(DataError):
        spectrum.thd_pct(time, tone(time, [1.0]), f0, periods)


def test_non_finite_sample():
    time = uneven_time(5)
    values = tone(time, [1.0])
    values[-3] = np.nan
    with pytest.raises(DataError, match="non-finite"):
        spectrum.thd_pct(time, values, F0, 4)
