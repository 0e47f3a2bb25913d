# ------------------------------------------------------------------
#  model_fit.py   equations and parameter fit of the Verilog-A model
# ------------------------------------------------------------------
import math

import numpy as np

from wgmeas.table import DataError

# The DAC law is not fitted. N0 is the count of always-on unit devices
# in wg_bias and must follow that cell.
N0 = 32
MID_CODE = 16


class FitError(DataError):
    pass


# ------------------------------------------------------------------
#  parameters
# ------------------------------------------------------------------
# name, unit, meaning, lower bound, upper bound. The Verilog-A names add
# _lo or _hi for the range.
CURRENT_PARAMETERS = [
    ("xp",  "V",    "input CM where the P tail leaves saturation",          0.3,   4.0),
    ("wp",  "V",    "width of the P tail's exponential edge",               0.01,  0.5),
    ("kp",  "1/V2", "P tail triode current coefficient",                    1.0,   1e4),
    ("np",  "-",    "sharpness of the P tail's saturation",                 0.5,   20.0),
    ("s0",  "-",    "square-root constant excess, P pair whole",            -0.5,  0.5),
    ("s1",  "-",    "rise of that constant as the P pair turns off",        -1.0,  1.0),
    ("d1",  "-",    "loop offset as the P pair turns off",                  -0.5,  0.5),
    ("d2",  "-",    "bow of the loop offset through the handover",          -2.0,  2.0),
    ("rho", "-",    "N residual, P pair whole",                             0.0,   0.3),
    ("cn",  "-",    "I_N clamp against the tail current",                   0.5,   2.0),
    ("cd",  "-",    "I_N clamp offset",                                     -0.3,  0.3),
    ("nc",  "-",    "sharpness of the clamp",                               2.0,   60.0),
    ("ce",  "-",    "share of the I_N excess that passes the clamp",        0.0,   0.3),
]

LAW_PARAMETERS = [
    ("gp",  "S",    "P-pair gm at the unit current",                        1e-7,  1e-2),
    ("qp",  "-",    "P-pair inversion coefficient at the unit current",     1e-4,  1000.0),
    ("ap",  "-",    "P-pair gm exponent at the unit current",               0.2,   1.0),
    ("gn",  "S",    "N-pair gm at the unit current",                        1e-7,  1e-2),
    ("qn",  "-",    "N-pair inversion coefficient at the unit current",     1e-4,  1000.0),
    ("an",  "-",    "N-pair gm exponent at the unit current",               0.2,   1.0),
    ("vn",  "V",    "input CM where the N pair gains headroom",             0.0,   2.0),
    ("wn",  "V",    "width of the N-pair edge",                             0.005, 0.3),
]

OUTPUT_PARAMETERS = [
    ("il",  "A",    "output current limit per unit current"),
    ("go",  "S",    "output conductance of each output"),
    ("gc",  "S",    "common-mode conductance towards VCM"),
]

SHARED_PARAMETERS = [
    ("n0",    "-",   "DAC units always on"),
    ("iref0", "A",   "IREF pin current of the design centre"),
    ("rin",   "Ohm", "IREF input resistance"),
]

CURRENT_NAMES = [row[0] for row in CURRENT_PARAMETERS]
LAW_NAMES = [row[0] for row in LAW_PARAMETERS]


def code_ratio(code, n0=N0):
    """Tail current against the design centre, by the DAC law."""
    return (n0 + np.asarray(code, dtype=float)) / (n0 + MID_CODE)


# ------------------------------------------------------------------
#  equations, as in the Verilog-A model
# ------------------------------------------------------------------
def softplus(z):
    z = np.asarray(z, dtype=float)
    return np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z)))


# scaled by the smaller input, so that a tiny input cannot overflow the powers
def softmin(a, b, n):
    low = np.minimum(a, b)
    return low * ((a / low) ** -n + (b / low) ** -n) ** (-1.0 / n)


def pair_law(i, q, a):
    """Moderate-inversion gm against current, 1 at the unit current."""
    root1 = math.sqrt(1 + 4 * q)
    t = (root1 + 1) / (2 * root1) - a
    theta = t / (1 - t)
    i = np.maximum(i, 0.0)
    return ((np.sqrt(1 + 4 * q * i) - 1) / (root1 - 1)
            * (1 + theta) / (1 + theta * i))


def currents(p, x, r):
    """Unit-1 P and N pair currents, in unit currents."""
    head = p["kp"] * (p["wp"] * softplus((p["xp"] - x) / p["wp"])) ** 2 + 1e-12
    i_p = softmin(r, head, p["np"])

    # The offsets d1 and d2 do not scale with the tail current, like a
    # threshold offset in the square-root loop, so the N pair takes over
    # relatively earlier at a low code.
    f = i_p / r
    s = 1 + p["s0"] + p["s1"] * (1 - f)
    offset = p["d1"] * (1 - f) + p["d2"] * f * (1 - f)
    under = s * np.sqrt(r) + offset - np.sqrt(i_p)
    i_n0 = (0.5 * (under + np.sqrt(under * under + 1e-8))) ** 2 + p["rho"] * r + 1e-12

    # kept positive while IREF starts up
    clamp = p["cn"] * r + p["cd"]
    clamp = 0.5 * (clamp + np.sqrt(clamp * clamp + 1e-8))
    excess = i_n0 - clamp
    i_n = (softmin(clamp, i_n0, p["nc"])
           + p["ce"] * 0.5 * (excess + np.sqrt(excess * excess + 1e-4)))
    return i_p, i_n


def n_headroom(p, x):
    return 0.5 * (1 + np.tanh((x - p["vn"]) / (2 * p["wn"])))


def gm_of_currents(p, x, i_p, i_n):
    return (p["gp"] * pair_law(i_p, p["qp"], p["ap"])
            + p["gn"] * n_headroom(p, x) * pair_law(i_n, p["qn"], p["an"]))


def gm_model(p, x, r):
    i_p, i_n = currents(p, x, r)
    return gm_of_currents(p, x, i_p, i_n)


# ------------------------------------------------------------------
#  sampled sweeps
# ------------------------------------------------------------------
# A sweep point pairs a sample at +5 mV with one at -5 mV half a period
# later, when the ramp has moved on, so it reads the mean of gm at the
# two CMs. The second CM is taken midway to the next point.
def second_cm(x):
    x = np.asarray(x, dtype=float)
    return np.append(0.5 * (x[1:] + x[:-1]), x[-1:])


def sampled(function, x, x2):
    return 0.5 * (function(x) + function(x2))


def gm_sampled(p, x, x2, r):
    return sampled(lambda cm: gm_model(p, cm, r), x, x2)


# ------------------------------------------------------------------
#  bounded Levenberg-Marquardt
# ------------------------------------------------------------------
def least_squares(residual, start, lower, upper, iterations=400):
    """Minimise |residual(p)|^2 within bounds; returns (p, cost)."""
    p = np.clip(np.asarray(start, dtype=float), lower, upper)
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    steps = 1e-7 * (upper - lower)
    values = residual(p)
    if not np.all(np.isfinite(values)):
        raise FitError("the fit's start gives a non-finite residual")
    cost = float(values @ values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((values.size, p.size))
        for column in range(p.size):
            shifted = p.copy()
            step = steps[column] if p[column] + steps[column] <= upper[column] else -steps[column]
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - values) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ values
        scale = np.diag(normal) + 1e-30
        improved = False
        while damping < 1e12:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(scale), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = np.clip(p + delta, lower, upper)
            trial_values = residual(trial)
            trial_cost = float(trial_values @ trial_values)
            if np.isfinite(trial_cost) and trial_cost < cost:
                relative = (cost - trial_cost) / max(cost, 1e-300)
                p, values, cost = trial, trial_values, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or relative < 1e-12:
            break
    return p, cost


# ------------------------------------------------------------------
#  fit stages
# ------------------------------------------------------------------
def _bounds(rows):
    return [row[3] for row in rows], [row[4] for row in rows]


def _first_below(x, y, level):
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        raise FitError(f"the P-pair current never falls below {level:g} of "
                       "its tail current")
    return float(x[below[0]])


def fit_currents(x, x2, r, i_p, i_n, vdd):
    """Pair-current parameters from the probed unit-1 currents."""
    mid = np.isclose(r, 1.0)
    handover = _first_below(x[mid], i_p[mid] / r[mid], 0.5)
    low = mid & (x < handover - 0.3)
    high = mid & (x > handover + 0.4)
    if not (low.any() and high.any()):
        raise FitError(f"the handover at {handover:.2f} V leaves no P-only or "
                       "N-only part of the sweep")
    residual_floor = float(np.median(i_n[low] / r[low]))
    clamp = float(np.median(i_n[high] / r[high]))

    def residual(vector):
        p = dict(zip(CURRENT_NAMES, vector))
        first_p, first_n = currents(p, x, r)
        second_p, second_n = currents(p, x2, r)
        model_p = 0.5 * (first_p + second_p)
        model_n = 0.5 * (first_n + second_n)
        root = lambda value: np.sqrt(np.maximum(value, 0) / r)
        return np.concatenate([root(model_p) - root(i_p),
                               root(model_n) - root(i_n)])

    lower, upper = _bounds(CURRENT_PARAMETERS)
    upper[0] = vdd
    best = None
    for width, coefficient in ((0.1, 100.0), (0.05, 30.0), (0.2, 300.0)):
        start = [handover, width, coefficient, 2.0, 0.05, 0.15, 0.0, 0.0,
                 min(max(residual_floor, 0.0), 0.29), clamp, 0.0, 30.0, 0.01]
        vector, cost = least_squares(residual, start, lower, upper)
        if best is None or cost < best[1]:
            best = (vector, cost)
    return dict(zip(CURRENT_NAMES, best[0]))


def fit_laws(x, x2, i_p, i_n, values):
    """Pair-law parameters from gm against the probed currents.

    The probed currents are means over the two CMs of each point, and
    are used at both.
    """
    order = np.argsort(x)
    steps = np.diff(values[order])
    window = (x[order][1:] > 0.2) & (x[order][1:] < 1.5)
    if not window.any():
        raise FitError("no sweep points between 0.2 V and 1.5 V for the "
                       "N-pair edge")
    rise = x[order][1:][window][np.argmax(steps[window])]

    p_only = i_p > 0.8 * i_p.max()
    n_only = i_n > 0.8 * i_n.max()
    p_level = float(np.median(values[p_only]))
    n_level = float(np.median(values[n_only]))

    def residual(vector):
        p = dict(zip(LAW_NAMES, vector))
        model = sampled(lambda cm: gm_of_currents(p, cm, i_p, i_n), x, x2)
        return model / values - 1

    # Both inversion coefficients can run to their lower bound together
    # and stick there, so two starts are tried and the better kept.
    lower, upper = _bounds(LAW_PARAMETERS)
    best = None
    for inversion in (0.3, 3.0):
        start = [p_level, inversion, 0.55, n_level, inversion, 0.55,
                 float(rise), 0.04]
        vector, cost = least_squares(residual, start, lower, upper)
        if best is None or cost < best[1]:
            best = (vector, cost)
    return dict(zip(LAW_NAMES, best[0]))


def check_finite(parameters):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    return parameters


def fit(sweeps, vdd):
    """Fit every pair parameter from sweeps {code: (x, gm, i_n, i_p)}.

    Currents are in any one unit; they are normalised here to the unit
    current, the median P-pair current at code 16 over the lowest quarter
    of the CM sweep.
    """
    if MID_CODE not in sweeps or len(sweeps) < 2:
        raise FitError(f"the fit needs code {MID_CODE} and at least one "
                       f"other code, not {sorted(sweeps)}")
    arrays = []
    for code, (x, values, i_n, i_p) in sorted(sweeps.items()):
        x = np.asarray(x, dtype=float)
        columns = [np.asarray(column, dtype=float) for column in (values, i_n, i_p)]
        if any(column.shape != x.shape for column in columns) or x.ndim != 1:
            raise FitError(f"code {code}: sweep columns differ in length")
        if x.size < 10:
            raise FitError(f"code {code}: {x.size} sweep points, fewer than 10")
        for column in (x, *columns):
            if not np.all(np.isfinite(column)):
                raise FitError(f"code {code}: sweep holds a non-finite value")
        if np.any(columns[0] <= 0):
            raise FitError(f"code {code}: gm is not positive everywhere")
        if np.any(columns[2] <= 0):
            raise FitError(f"code {code}: P-pair current is not positive "
                           "everywhere")
        arrays.append((np.full(x.size, code_ratio(code)), x, second_cm(x), *columns))
    r, x, x2, values, i_n, i_p = (np.concatenate(part) for part in zip(*arrays))

    mid = np.isclose(r, 1.0)
    quarter = mid & (x < np.quantile(x[mid], 0.25))
    unit = float(np.median(i_p[quarter]))
    if not unit > 0:
        raise FitError("no P-pair current at code 16")
    i_p = i_p / unit
    i_n = np.maximum(i_n, 0) / unit

    parameters = fit_currents(x, x2, r, i_p, i_n, vdd)
    parameters.update(fit_laws(x, x2, i_p, i_n, values))
    return check_finite(parameters), unit


def output_parameters(parameters, vdd, limit, i_open, cm_push, cm_current):
    """Output limit, output conductance and CM conductance.

    limit is half the differential current at full input, i_open the
    change of i(VSENSE) per volt of forced differential output, and
    cm_push the output CM move under cm_current into each output.
    """
    i_p, i_n = currents(parameters, np.array([vdd / 2]), np.array([1.0]))
    total = float(i_p[0] + i_n[0])
    if not (limit > 0 and math.isfinite(limit)):
        raise FitError(f"output current limit {limit:g} A is not positive")
    go = -2.0 * i_open
    if not (go > 0 and math.isfinite(go)):
        raise FitError(f"output conductance {go:g} S is not positive")
    if not (cm_push > 0 and math.isfinite(cm_push)):
        raise FitError(f"output CM moved by {cm_push:g} V under injected "
                       "current, not upwards")
    gc = cm_current / cm_push - go
    if not (gc > 0 and math.isfinite(gc)):
        raise FitError(f"common-mode conductance {gc:g} S is not positive")
    return {"il": 2.0 * limit / total, "go": go, "gc": gc}


def worst_error_pct(model, transistor):
    """Worst |model/transistor - 1| in per cent over matching points."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise FitError("model and transistor gm differ in length or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise FitError("gm holds a non-finite value")
    if np.any(transistor <= 0):
        raise FitError("transistor gm is not positive everywhere")
    return float(100.0 * np.max(np.abs(model / transistor - 1)))
