"""ngspice wrdata files"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not what was asked for."""


def read_wrdata(path, signals):
    """Return time and one array per signal from a file written by `wrdata FILE v(a) v(b) ...`.

    wrdata writes a time column before every signal, so a file of n signals has 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * signals:
        raise WaveformError(f"{path}: {table.shape[1]} columns, expected {2 * signals} for {signals} signals")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not a finite number")
    return time, [table[:, 2 * index + 1] for index in range(signals)]
