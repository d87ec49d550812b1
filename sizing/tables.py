"""Plain-text tables of the sizing flow."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import SizingError

# column, unit and rule of each table
SCHEMAS = {
    "inverter_unit": [
        ("strength", "1", "positive"), ("trip", "V", "positive"), ("current", "uA", "positive"),
        ("g", "uS", "positive"), ("go", "uS", "positive"), ("gain", "V/V", "positive"),
        ("cin", "fF", "positive"), ("cout", "fF", "positive"), ("cmiller", "fF", "positive"),
        ("noise_1k", "nV/rtHz", "positive"), ("noise_100k", "nV/rtHz", "positive"),
        ("noise_1m", "nV/rtHz", "positive"),
    ],
    "gmid_nmos": [
        ("vgs", "V", "increasing"), ("id", "uA", "positive"), ("gm", "uS", "positive"),
        ("gds", "uS", "positive"), ("gm_id", "1/V", "positive"), ("id_w", "uA/um", "positive"),
    ],
    "gmid_pmos": [
        ("vsg", "V", "increasing"), ("id", "uA", "positive"), ("gm", "uS", "positive"),
        ("gds", "uS", "positive"), ("gm_id", "1/V", "positive"), ("id_w", "uA/um", "positive"),
    ],
    "passives": [
        ("r_in", "kOhm", "positive"), ("r_f", "kOhm", "positive"), ("c_f", "pF", "positive"),
        ("vref_current", "uA", "positive"), ("bus_cm1", "fF", "positive"), ("bus_cm2", "fF", "positive"),
        ("r_vref", "kOhm", "positive"), ("c_vref", "fF", "positive"), ("bus_vref", "fF", "positive"),
        ("cmim_area", "fF/um2", "positive"), ("cmim_edge", "fF/um", "positive"),
        ("gate_r_vref", "kOhm", "positive"), ("gate_r_cm1", "kOhm", "positive"), ("gate_r_cm2", "kOhm", "positive"),
        ("gate_c_vref", "fF", "positive"), ("gate_c_cm1", "fF", "positive"), ("gate_c_cm2", "fF", "positive"),
    ],
    "inverter_iv": [
        ("vin", "V", "finite"), ("vout", "V", "finite"), ("current", "uA", "finite"),
    ],
    "mismatch": [
        ("strength", "1", "positive"), ("samples", "1", "positive"), ("sigma_full", "mV", "positive"),
        ("sigma_instance", "mV", "positive"),
    ],
}


@dataclass
class Table:
    name: str
    columns: dict
    meta: dict = field(default_factory=dict)

    def row(self, column, value):
        """The row whose column equals value, as {column: number}."""
        matches = np.flatnonzero(np.isclose(self.columns[column], value))
        if len(matches) != 1:
            raise SizingError(f"table {self.name} has {len(matches)} rows with {column} = {value}, not one")
        return {name: float(values[matches[0]]) for name, values in self.columns.items()}


def write_table(path, name, columns, meta=None):
    schema = SCHEMAS[name]
    names = [column for column, _, _ in schema]
    if sorted(columns) != sorted(names):
        raise SizingError(f"table {name} needs the columns {', '.join(names)}")
    length = {len(np.atleast_1d(columns[column])) for column in names}
    if len(length) != 1:
        raise SizingError(f"table {name} has columns of unequal length")

    # write the header and rows
    lines = [f"# sizing table {name}"]
    lines += [f"# {key} {value}" for key, value in (meta or {}).items()]
    lines.append("# columns " + " ".join(names))
    lines.append("# units " + " ".join(unit for _, unit, _ in schema))
    values = np.column_stack([np.atleast_1d(np.asarray(columns[column], float)) for column in names])
    lines += [" ".join(f"{number:.7g}" for number in row) for row in values]
    Path(path).write_text("\n".join(lines) + "\n")
    return read_table(path, name)


def read_table(path, name):
    """Read and check a table; a missing, garbled or implausible one raises SizingError."""
    path = Path(path)
    if name not in SCHEMAS:
        raise SizingError(f"no table is called {name}")
    if not path.is_file():
        raise SizingError(f"table {name} is missing: {path}")
    schema = SCHEMAS[name]
    text = path.read_text(errors="replace").splitlines()
    if not text or text[0].strip() != f"# sizing table {name}":
        raise SizingError(f"{path}: line 1 must be '# sizing table {name}'")

    # split header and data
    meta, names, units, rows = {}, None, None, []
    for number, line in enumerate(text[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) < 2:
                raise SizingError(f"{path}:{number}: empty header line")
            if words[1] == "columns":
                names = words[2:]
            elif words[1] == "units":
                units = words[2:]
            elif rows:
                raise SizingError(f"{path}:{number}: header line after the data")
            else:
                meta[words[1]] = " ".join(words[2:])
            continue
        if names is None or units is None:
            raise SizingError(f"{path}:{number}: data before the columns and units lines")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SizingError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(row) != len(names):
            raise SizingError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        if not all(math.isfinite(value) for value in row):
            raise SizingError(f"{path}:{number}: nan or inf in the data")
        rows.append(row)

    # compare with the schema
    expected = [column for column, _, _ in schema]
    expected_units = [unit for _, unit, _ in schema]
    if names != expected:
        raise SizingError(f"{path}: columns {names} differ from {expected}")
    if units != expected_units:
        raise SizingError(f"{path}: units {units} differ from {expected_units}")
    if not rows:
        raise SizingError(f"{path}: the table holds no rows")

    # apply the column rules
    data = np.array(rows)
    columns = {}
    for index, (column, _, rule) in enumerate(schema):
        values = data[:, index]
        if rule == "positive" and np.any(values <= 0):
            raise SizingError(f"{path}: column {column} must be positive, row {int(np.argmax(values <= 0)) + 1} is not")
        if rule == "increasing" and np.any(np.diff(values) <= 0):
            raise SizingError(f"{path}: column {column} must increase from row to row")
        columns[column] = values
    return Table(name, columns, meta)
