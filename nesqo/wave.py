# ----------------------------------------------------------------------
# wave.py  reader for ngspice wrdata files
# ----------------------------------------------------------------------
"""Read waveforms written by ngspice ``wrdata``.

The benches set ``wr_singlescale`` and ``wr_vecnames``, so a file holds one
header line of vector names followed by whitespace-separated columns, the
first of which is time.
"""

from pathlib import Path

import numpy as np

from nesqo import MeasurementError


class Waves(dict):
    """Vectors of one file by lower-cased name; a missing name raises."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise MeasurementError(f"{self.path}: no vector {name!r}, the file has {', '.join(self)}")


def read(path):
    """Return a dict of lower-cased vector name to numpy array, with "time"."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")

    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # header
    names = lines[0].lower().split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first column must be time, header is {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header {lines[0].strip()!r}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    data = np.array(rows)

    # content
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: {names[column]} is not finite on line {row + 2}")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path}: time does not increase on line {row + 3}")

    return Waves(path, {name: data[:, column] for column, name in enumerate(names)})
