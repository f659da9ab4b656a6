"""ngspice raw files (binary)."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: np.ndarray  # points by variables

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.variables):
            if variable.lower() == key:
                column = self.data[:, index]
                return column if self.complex else column.real
        raise KeyError(f"{name} is not in plot '{self.name}' ({', '.join(self.variables)})")

    @property
    def scale(self):
        column = self.data[:, 0]
        return column.real


def _header_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("header ends before its data")
    return blob[position:end].decode("latin-1"), end + 1


def read(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        header = {}
        while True:
            line, position = _header_line(blob, position)
            if ":" not in line:
                raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                break
            header[key] = value.strip()

        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError) as error:
            raise RawFileError(f"{path}: header without variable or point count") from error
        if count < 1 or points < 1:
            raise RawFileError(f"{path}: plot with no variables or no points")
        is_complex = "complex" in header.get("flags", "").lower()

        names = []
        for _ in range(count):
            line, position = _header_line(blob, position)
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line '{line[:60]}'")
            names.append(fields[1])

        line, position = _header_line(blob, position)
        kind = line.strip().lower()
        width = 2 if is_complex else 1
        if kind == "binary:":
            size = points * count * width * 8
            if position + size > len(blob):
                raise RawFileError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
            values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
            position += size
        elif kind == "values:":
            raise RawFileError(f"{path}: ASCII raw file, run ngspice with binary output")
        else:
            raise RawFileError(f"{path}: unknown data section '{line[:30]}'")

        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: data holds NaN or infinity")
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        plots.append(Plot(header.get("title", ""), header.get("plotname", ""), is_complex,
                          names, np.asarray(values).reshape(points, count)))
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def last_plot(path):
    return read(path)[-1]
