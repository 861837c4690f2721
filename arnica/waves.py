from pathlib import Path

import numpy as np

from arnica.errors import ArnicaError


def fundamental(time, value, frequency, start, stop, points_per_cycle=512):
    """Complex amplitude of the fundamental over whole cycles, by an FFT of the wave resampled evenly."""
    cycles = round((stop - start) * frequency)
    grid = start + np.arange(cycles * points_per_cycle) / (points_per_cycle * frequency)
    spectrum = np.fft.rfft(np.interp(grid, time, value))
    return 2 * spectrum[cycles] / len(grid)


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ArnicaError(f"{path}: cannot read the waves ({error.strerror})") from None
    header = text.split("\n", 1)[0].split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ArnicaError(f"{path}: unreadable waves ({error})") from None
    if not header or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ArnicaError(f"{path}: {len(header)} names over {data.shape} values")
    if not np.all(np.isfinite(data)):
        raise ArnicaError(f"{path}: the waves hold a value that is not a finite number")
    return {name: data[:, k] for k, name in enumerate(header)}
