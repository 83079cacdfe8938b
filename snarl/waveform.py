# =============================================================================
# waveform.py  Reading ngspice wrdata tables
# =============================================================================

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns=1):
    """Time and value columns of an ngspice `wrdata` file.

    wrdata writes a time column before every vector, so a file of N vectors
    has 2*N numeric columns. Returns (time, [values ...]).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != 2 * columns:
            raise WaveformError(
                f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
        rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, [table[:, 2 * k + 1] for k in range(columns)]
