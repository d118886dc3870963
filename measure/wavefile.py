# ============================================================================
# wavefile.py - ngspice wrdata tables read by column name
# ============================================================================

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Waveform:

    def __init__(self, columns, scale="time"):
        self.columns = columns
        self.scale = self[scale]
        if np.any(np.diff(self.scale) <= 0):
            index = int(np.argmax(np.diff(self.scale) <= 0)) + 1
            raise MeasureError(f"{scale} does not increase at row {index + 1} of the table")

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no column {name} in the table")
        return self.columns[name]

    @property
    def time(self):
        return self.scale


def plain_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [plain_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name in its header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} numbers, the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has a header and no rows")

    table = np.array(rows)
    try:
        return Waveform({name: table[:, index] for index, name in enumerate(names)}, scale)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
