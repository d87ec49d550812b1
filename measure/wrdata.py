"""Reader for ngspice wrdata tables."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.report import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}


class WrdataError(MeasureError):
    pass


@dataclass
class Table:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __len__(self):
        return len(self.scale)

    def _vector(self, name):
        if name not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise WrdataError(f"{self.path}: no vector {name} in the header (found: {found})")
        return self.vectors[name]

    def real(self, name):
        vector = self._vector(name)
        if np.iscomplexobj(vector):
            raise WrdataError(f"{self.path}: vector {name} has two columns (complex), one (real) was expected")
        return vector

    def complex(self, name):
        vector = self._vector(name)
        if not np.iscomplexobj(vector):
            raise WrdataError(f"{self.path}: vector {name} has one column (real), two (complex) were expected")
        return vector


def parse_number(token, path, line_number, column_name):
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower().lstrip("+-") in NOT_FINITE:
        raise WrdataError(f"{path}:{line_number}: {column_name} is {token}")
    raise WrdataError(f"{path}:{line_number}: {column_name} is not a number: {token!r}")


def parse_header(tokens, path):
    scale_name = tokens[0]
    groups = []
    for column, name in enumerate(tokens[1:], start=1):
        if name == scale_name:
            raise WrdataError(
                f"{path}:1: the scale {scale_name} is repeated in column {column + 1} "
                "(set wr_singlescale before wrdata)")
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
            continue
        if any(group[0] == name for group in groups):
            raise WrdataError(f"{path}:1: vector {name} appears more than once in the header")
        groups.append((name, [column]))
    return scale_name, groups


def read(path, scale=None, min_points=2):
    path = Path(path)

    # Read the raw text
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise WrdataError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise WrdataError(f"{path}: empty file")

    # Check the header line
    header = lines[0].split()
    if not header:
        raise WrdataError(f"{path}:1: blank first line, a header of vector names was expected")
    if NUMBER.fullmatch(header[0]):
        raise WrdataError(f"{path}:1: no header of vector names (set wr_vecnames before wrdata)")
    scale_name, groups = parse_header(header, path)
    if scale is not None and scale_name != scale:
        raise WrdataError(f"{path}:1: the scale is {scale_name}, {scale} was expected")
    names = [scale_name] + [name for name, columns in groups for _ in columns]

    # Parse the data lines, allowing blank lines only at the end
    rows = []
    blank_line = None
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            blank_line = blank_line or line_number
            continue
        if blank_line:
            raise WrdataError(
                f"{path}:{blank_line}: blank line inside the table (more than one sweep in one file?)")
        if len(tokens) != len(names):
            raise WrdataError(
                f"{path}:{line_number}: {len(tokens)} columns where the header has {len(names)}")
        rows.append([parse_number(token, path, line_number, f"column {column + 1} ({names[column]})")
                     for column, token in enumerate(tokens)])
    if not rows:
        raise WrdataError(f"{path}: a header and no data")
    if len(rows) < min_points:
        raise WrdataError(f"{path}: {len(rows)} points, at least {min_points} are needed")
    data = np.array(rows)

    # Require a strictly rising scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise WrdataError(
            f"{path}:{index + 3}: {scale_name} does not rise "
            f"({data[index, 0]:.9g} then {data[index + 1, 0]:.9g})")

    # Pair the columns into vectors
    vectors = {}
    for name, columns in groups:
        if len(columns) == 2:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            vectors[name] = data[:, columns[0]]
    return Table(path, scale_name, data[:, 0], vectors)


def write(path, scale_name, scale, vectors):
    """Write a table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    columns = [np.asarray(scale, dtype=float)]
    names = [scale_name]
    for name, vector in vectors.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
            names += [name, name]
        else:
            columns.append(vector.astype(float))
            names.append(name)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")
