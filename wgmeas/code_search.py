# ------------------------------------------------------------------
#  code_search.py   trim code search over a rising gm
# ------------------------------------------------------------------
import dataclasses
import math

FIRST_CODE = 0
LAST_CODE = 31
BUDGET = 8


class SearchError(ValueError):
    pass


@dataclasses.dataclass
class SearchResult:
    code: int
    gm: float
    measured: dict


def search(measure, goal, first=FIRST_CODE, last=LAST_CODE, budget=BUDGET):
    """Code whose gm is nearest goal, for gm rising with code.

    measure(code) returns gm.  Bisection finds the first code at or above
    goal, and the code below it is compared as well.  Both are normally
    measured by the bisection itself.  Ties go to the lower code.
    """
    measured = {}

    def gm_at(code):
        if code not in measured:
            if len(measured) >= budget:
                raise SearchError(f"search needs more than {budget} "
                                  "measurements")
            value = float(measure(code))
            if not math.isfinite(value):
                raise SearchError(f"gm at code {code} is not finite")
            measured[code] = value
        return measured[code]

    low, high = first, last + 1
    while low < high:
        middle = (low + high) // 2
        if gm_at(middle) >= goal:
            high = middle
        else:
            low = middle + 1

    candidates = [code for code in (low - 1, low) if first <= code <= last]
    best = min(candidates, key=lambda code: (abs(gm_at(code) - goal), code))
    return SearchResult(best, measured[best], measured)
