# ------------------------------------------------------------------
#  table.py   wrdata tables and run metadata
# ------------------------------------------------------------------
import math
import os
import tomllib

import numpy as np


class DataError(ValueError):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value


# ------------------------------------------------------------------
#  wrdata tables
# ------------------------------------------------------------------
def read_lines(path):
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            return path, handle.read().splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None


def read_table(path, columns=()):
    path, lines = read_lines(path)

    numbered = [(index + 1, line.split()) for index, line in enumerate(lines)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise DataError(f"{path}: file is empty")

    header_line, names = numbered[0]
    if all(_number(name) is not None for name in names):
        raise DataError(f"{path}: line {header_line} holds numbers, not column "
                        "names (set wr_vecnames before wrdata)")
    for name in names:
        if names.count(name) > 1:
            raise DataError(f"{path}: column {name} appears more than once "
                            "(set wr_singlescale before wrdata)")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, "
                            f"the header names {len(names)}")
        row = [_number(field) for field in fields]
        if any(value is None for value in row):
            raise DataError(f"{path}: line {number} is not numeric: "
                            f"{' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}: line {number} holds a non-finite value: "
                            f"{' '.join(fields)}")
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: header only, no data rows")

    data = np.array(rows, dtype=float)
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in table]
    if missing:
        raise DataError(f"{path}: missing column {', '.join(missing)} "
                        f"(columns are {' '.join(names)})")
    return table


# ------------------------------------------------------------------
#  run metadata
# ------------------------------------------------------------------
class Meta(dict):

    def __init__(self, values, path):
        super().__init__(values)
        self.path = path

    def text(self, name):
        if name not in self:
            raise DataError(f"{self.path}: no line for {name}")
        return self[name]

    def number(self, name, default=None):
        if name not in self:
            if default is not None:
                return float(default)
            raise DataError(f"{self.path}: no line for {name}")
        value = _number(self[name])
        if value is None or not math.isfinite(value):
            raise DataError(f"{self.path}: {name} = {self[name]} is not a "
                            "finite plain number")
        return value

    def count(self, name):
        value = self.number(name)
        if value != round(value) or value < 1:
            raise DataError(f"{self.path}: {name} = {self[name]} is not a "
                            "positive whole number")
        return int(round(value))


def read_meta(path):
    path, lines = read_lines(path)

    values = {}
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value or len(name.split()) != 1:
            raise DataError(f"{path}: line {index + 1} is not 'name = value': "
                            f"{stripped}")
        if name in values and values[name] != value:
            raise DataError(f"{path}: {name} is given twice with different "
                            "values")
        values[name] = value
    if not values:
        raise DataError(f"{path}: file is empty")
    return Meta(values, path)


def config_tables(config):
    """Each TOML file of a sign-off configuration, its includes followed."""
    pending = [str(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise DataError(f"{path}: file not found") from None
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        yield data
