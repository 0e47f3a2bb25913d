# ------------------------------------------------------------------
#  spectrum.py   harmonics of a periodic transient record
# ------------------------------------------------------------------
import numpy as np

from wgmeas.table import DataError

MIN_POINTS_PER_PERIOD = 256
MAX_POINTS_PER_PERIOD = 65536
HARMONICS = 9

# Linear interpolation of a coarse record adds its own distortion, so a
# window whose largest step exceeds 1/100 of a period is refused.
MAX_STEP_FRACTION = 0.01


# ------------------------------------------------------------------
#  window and resampling
# ------------------------------------------------------------------
def window(time, values, f0, periods):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise DataError("time and values differ in length")
    if not (np.isfinite(f0) and f0 > 0):
        raise DataError(f"f0 = {f0} is not a positive frequency")
    if periods < 1 or periods != int(periods):
        raise DataError(f"periods = {periods} is not a positive whole number")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError("record holds a non-finite value")
    if time.size < 2:
        raise DataError("record is too short: fewer than two points")
    steps = np.diff(time)
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0)) + 1
        raise DataError(f"time is not monotonic at point {where} "
                        f"(t = {time[where]:g} s)")

    period = 1.0 / f0
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        raise DataError(f"record is too short: {time[-1] - time[0]:g} s "
                        f"holds fewer than {periods} periods of {f0:g} Hz")

    inside = time >= start
    first = max(int(np.argmax(inside)) - 1, 0)
    largest = float(np.max(steps[first:]))
    if largest > MAX_STEP_FRACTION * period:
        raise DataError(f"time step up to {largest:g} s in the window, more "
                        f"than 1/{round(1 / MAX_STEP_FRACTION)} of a period "
                        "(limit the transient's maximum step)")

    density = np.count_nonzero(inside) / periods
    points = MIN_POINTS_PER_PERIOD
    while points < density and points < MAX_POINTS_PER_PERIOD:
        points *= 2

    grid = start + np.arange(periods * points) * (period / points)
    return grid, np.interp(grid, time, values)


# ------------------------------------------------------------------
#  harmonic phasors
# ------------------------------------------------------------------
def harmonics(time, values, f0, periods, count=HARMONICS):
    """Phasors of harmonics 0..count, index h for harmonic h.

    Harmonic h >= 1 is a complex amplitude X such that the record holds
    Re(X exp(j h 2 pi f0 t)), phase taken against t = 0.
    """
    grid, samples = window(time, values, f0, periods)
    omega = 2.0 * np.pi * f0
    phasors = np.empty(count + 1, dtype=complex)
    phasors[0] = np.mean(samples)
    for harmonic in range(1, count + 1):
        kernel = np.exp(-1j * harmonic * omega * grid)
        phasors[harmonic] = 2.0 * np.mean(samples * kernel)
    return phasors


def _require_tone(phasor, values, f0):
    # A constant record still shows a rounding-level fundamental, so a
    # tone below 1e-9 of the record's peak counts as none.
    if not abs(phasor) > 1e-9 * np.max(np.abs(values)):
        raise DataError(f"no fundamental at {f0:g} Hz in the record")


def fundamental(time, values, f0, periods):
    phasor = harmonics(time, values, f0, periods, count=1)[1]
    _require_tone(phasor, values, f0)
    return phasor


def thd_pct(time, values, f0, periods):
    phasors = harmonics(time, values, f0, periods)
    _require_tone(phasors[1], values, f0)
    first = abs(phasors[1])
    rest = np.sqrt(np.sum(np.abs(phasors[2:]) ** 2))
    return float(100.0 * rest / first)
