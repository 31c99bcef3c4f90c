# ----------------------------------------------------------------------------
# wrdata.py: strict reader and writer for ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Tables written by ngspice with wr_singlescale and wr_vecnames set.

The header names every column. A complex vector takes two adjacent columns
under the same name (real, then imaginary), a real vector takes one.
"""

import os
import re

import numpy as np

from . import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class Table:
    """One wrdata file: a scale column and named real or complex vectors."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self._vectors = vectors

    def __len__(self):
        return len(self.scale)

    @property
    def names(self):
        return [name for name, _ in self._vectors.values()]

    def has(self, name):
        return name.lower() in self._vectors

    def real(self, name):
        values = self._vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(
                f"{self.path}: vector {name} is complex (two columns), a real one is expected")
        return values

    def complex(self, name):
        values = self._vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(
                f"{self.path}: vector {name} is real (one column), a complex one is expected")
        return values

    def _vector(self, name):
        try:
            return self._vectors[name.lower()][1]
        except KeyError:
            present = " ".join(self.names) or "none"
            raise MeasureError(
                f"{self.path}: no vector named {name} (vectors present: {present})") from None


def resolve(path):
    """Relative paths are taken from the run folder when SIGNOFF_DIR is set."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        return os.path.join(run_folder, path)
    return path


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path, scale_name):
    """Read a wrdata file whose first column must be named scale_name."""
    path = resolve(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, header = lines[0]
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(
            f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    layout = _layout(path, header)
    first_name, first_columns = layout[0]
    if first_name.lower() != scale_name or len(first_columns) != 1:
        raise MeasureError(
            f"{path}: first column must be the real scale {scale_name}, found {first_name}"
            + (" as a complex pair" if len(first_columns) != 1 else ""))

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} entries, the header names {len(header)}")
        row = []
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}: '{field}' is not a finite number")
            value = float(field)
            if not np.isfinite(value):
                raise MeasureError(f"{path}: line {number}: '{field}' is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    data = np.array(rows)

    # scale order
    data = _drop_repeated_rows(data)
    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise MeasureError(
            f"{path}: {scale_name} is not strictly increasing ({scale[index - 1]:.9g} then "
            f"{scale[index]:.9g})")

    vectors = {}
    for name, columns in layout[1:]:
        if len(columns) == 2:
            values = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            values = data[:, columns[0]]
        vectors[name.lower()] = (name, values)
    return Table(path, scale_name, scale, vectors)


def _layout(path, header):
    """Group header names into (name, column indices), one or two columns each."""
    layout = []
    seen = set()
    index = 0
    while index < len(header):
        name = header[index]
        count = 1
        while index + count < len(header) and header[index + count] == name:
            count += 1
        if count > 2:
            raise MeasureError(
                f"{path}: vector {name} names {count} adjacent columns, a vector takes one or two")
        if name.lower() in seen:
            raise MeasureError(f"{path}: vector {name} appears in two places in the header")
        seen.add(name.lower())
        layout.append((name, list(range(index, index + count))))
        index += count
    return layout


def _drop_repeated_rows(data):
    # A row repeated exactly carries nothing new and is dropped. A repeated
    # scale point with different values stays in and is refused by the caller.
    if len(data) < 2:
        return data
    repeated = np.all(data[1:] == data[:-1], axis=1)
    return data[np.concatenate(([True], ~repeated))]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write(path, scale_name, scale, vectors):
    """Write vectors (name to real or complex array) in the layout ngspice uses."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
