# ------------------------------------------------------------------
#  trim_code.py   trim code from one gm measured at code 16
# ------------------------------------------------------------------
import math
import numbers
import os
import sys

from wgmeas.gm import TARGETS
from wgmeas.table import DataError

MAP_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_map.csv")
MAP_COLUMNS = ("code", "ratio_rng0", "ratio_rng1")
CODES = range(32)
CENTRE = 16
USAGE = "usage: python3 -m wgmeas.trim_code --range 0|1 --gm SIEMENS [--map FILE]"


class TrimError(ValueError):
    pass


class MapError(DataError):
    pass


# ------------------------------------------------------------------
#  map
# ------------------------------------------------------------------
def _ratio(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise MapError(f"{path}: line {number}: {text} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MapError(f"{path}: line {number}: ratio {text} is not a positive finite number")
    return value


def load_map(path=MAP_PATH):
    """gm(code)/gm(16) at each code, a tuple for each range."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MapError(f"{path}: trim map not found") from None
    except UnicodeDecodeError:
        raise MapError(f"{path}: trim map is not plain text") from None
    except OSError as error:
        raise MapError(f"{path}: {error.strerror}") from None

    rows = [(index + 1, line.strip()) for index, line in enumerate(lines)]
    rows = [(number, line) for number, line in rows if line and not line.startswith("#")]
    if not rows:
        raise MapError(f"{path}: trim map holds no table")
    number, header = rows[0]
    if tuple(field.strip() for field in header.split(",")) != MAP_COLUMNS:
        raise MapError(f"{path}: line {number} is '{header}', not the header "
                       f"{','.join(MAP_COLUMNS)}")

    ratios = {0: [], 1: []}
    for expected, (number, line) in enumerate(rows[1:]):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(MAP_COLUMNS):
            raise MapError(f"{path}: line {number} has {len(fields)} fields, not "
                           f"{len(MAP_COLUMNS)}: {line}")
        if fields[0] != str(expected):
            raise MapError(f"{path}: line {number} gives code {fields[0]}, where "
                           f"code {expected} belongs")
        ratios[0].append(_ratio(fields[1], path, number))
        ratios[1].append(_ratio(fields[2], path, number))
    if len(rows) - 1 != len(CODES):
        raise MapError(f"{path}: trim map holds {len(rows) - 1} codes, not {len(CODES)}")

    for rng, values in ratios.items():
        if abs(values[CENTRE] - 1) > 1e-9:
            raise MapError(f"{path}: ratio at code {CENTRE} in range {rng} is "
                           f"{values[CENTRE]:g}, not 1")
        for code in CODES[1:]:
            if values[code] <= values[code - 1]:
                raise MapError(f"{path}: ratio in range {rng} does not rise from "
                               f"code {code - 1} to {code}")
    return {rng: tuple(values) for rng, values in ratios.items()}


# ------------------------------------------------------------------
#  inputs
# ------------------------------------------------------------------
def check_range(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"range {value!r} is neither 0 nor 1")
    if value not in (0, 1):
        raise TrimError(f"range {value:g} is neither 0 nor 1")
    return int(value)


def check_gm(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"gm {value!r} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise TrimError(f"gm = {value:g} S is not a positive finite number")
    return value


# ------------------------------------------------------------------
#  procedure
# ------------------------------------------------------------------
def gm_limits(ratios, target):
    """Lowest and highest gm at code 16 that the map can trim.

    The target may lie beyond the end ratio by half of the end step.
    """
    top = ratios[-1] + (ratios[-1] - ratios[-2]) / 2
    bottom = ratios[0] - (ratios[1] - ratios[0]) / 2
    return target / top, target / bottom


def pick_code(rng, gm, trim_map=None):
    """Code whose predicted gm lies nearest the range's target."""
    rng = check_range(rng)
    gm = check_gm(gm)
    ratios = (trim_map or load_map())[rng]
    target = TARGETS[rng]

    lowest, highest = gm_limits(ratios, target)
    if gm > highest:
        raise TrimError(f"gm = {gm:g} S in range {rng} needs a code below 0 "
                        f"(code 0 reaches gm up to {highest:g} S)")
    if gm < lowest:
        raise TrimError(f"gm = {gm:g} S in range {rng} needs a code above 31 "
                        f"(code 31 reaches gm down to {lowest:g} S)")

    # ties go to the lower code
    return min(CODES, key=lambda code: (abs(gm * ratios[code] - target), code))


# ------------------------------------------------------------------
#  command line
# ------------------------------------------------------------------
OPTIONS = {"--range": "rng", "--gm": "gm", "--map": "map"}


def parse_arguments(words):
    # Parsed by hand because argparse takes a negative value such as
    # -1e-06 for an option and prints a usage block.
    values = {}
    index = 0
    while index < len(words):
        word = words[index]
        name, equals, value = word.partition("=")
        if name not in OPTIONS:
            raise TrimError(f"unknown argument {word} ({USAGE})")
        if not equals:
            if index + 1 == len(words):
                raise TrimError(f"{name} needs a value ({USAGE})")
            index += 1
            value = words[index]
        if OPTIONS[name] in values:
            raise TrimError(f"{name} is given twice")
        values[OPTIONS[name]] = value
        index += 1
    for name in ("--range", "--gm"):
        if OPTIONS[name] not in values:
            raise TrimError(f"{name} is missing ({USAGE})")
    return values


def range_from_text(text):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"range {text} is neither 0 nor 1") from None
    return check_range(value)


def gm_from_text(text):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"gm {text} is not a number") from None


def main(words=None):
    words = sys.argv[1:] if words is None else words
    if words in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    try:
        values = parse_arguments(words)
        rng = range_from_text(values["rng"])
        gm = gm_from_text(values["gm"])
        trim_map = load_map(values.get("map", MAP_PATH))
        code = pick_code(rng, gm, trim_map)
    except MapError as error:
        print(f"trim_code: {error}", file=sys.stderr)
        return 1
    except TrimError as error:
        print(f"trim_code: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
