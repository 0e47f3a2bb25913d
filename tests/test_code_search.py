# ------------------------------------------------------------------
#  test_code_search.py   trim code search without a simulator
# ------------------------------------------------------------------
import numpy as np
import pytest

from wgmeas.code_search import SearchError, search

# gm rising by about 3 % a code, 60 uS at code 0
TABLE = 60e-6 * 1.03 ** np.arange(32)


class Recorder:

    def __init__(self, values):
        self.values = values
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.values[code]


def nearest(values, goal):
    return int(np.argmin(np.abs(np.asarray(values) - goal)))


def test_nearest_code_below():
    goal = TABLE[17] + 0.2 * (TABLE[18] - TABLE[17])
    assert search(Recorder(TABLE), goal).code == 17


def test_nearest_code_above():
    goal = TABLE[17] + 0.8 * (TABLE[18] - TABLE[17])
    assert search(Recorder(TABLE), goal).code == 18


def test_exact_code():
    result = search(Recorder(TABLE), TABLE[9])
    assert result.code == 9
    assert result.gm == TABLE[9]


def test_goal_beyond_the_range():
    assert search(Recorder(TABLE), 1e-6).code == 0
    assert search(Recorder(TABLE), 1e-3).code == 31


def test_every_goal_against_a_full_scan():
    for goal in np.linspace(50e-6, 160e-6, 997):
        measure = Recorder(TABLE)
        result = search(measure, goal)
        assert result.code == nearest(TABLE, goal), goal
        assert len(measure.calls) <= 8
        assert len(set(measure.calls)) == len(measure.calls)
        assert result.gm == TABLE[result.code]
        assert result.measured == {code: TABLE[code] for code in measure.calls}


def test_uneven_steps():
    table = np.array([10, 11, 12, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50,
                      51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63, 64,
                      65, 66, 67, 90], dtype=float)
    assert search(Recorder(table), 25.0).code == 2
    assert search(Recorder(table), 27.0).code == 3
    assert search(Recorder(table), 80.0).code == 31


def test_tie_goes_to_lower_code():
    table = np.arange(32, dtype=float)
    assert search(Recorder(table), 12.5).code == 12


def test_budget_is_a_count():
    with pytest.raises(SearchError, match="more than 3"):
        search(Recorder(TABLE), TABLE[20], budget=3)


def test_non_finite_gm():
    table = TABLE.copy()
    table[16] = np.nan
    with pytest.raises(SearchError, match="code 16"):
        search(Recorder(table), TABLE[20])
