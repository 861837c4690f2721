import math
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


# a run may stop a few ps after its last whole cycle, so as not to stop just after an input edge
PAST_THE_CYCLE = 0.02


def kept_window(times, frequency, cycles):
    """Start and stop (s) of the last whole cycles of a run: the stop is the last whole cycle of
    time at or before the waves' end, which may lie up to 0.02 cycle past it, and the waves must
    start no later than 0.02 cycle after the start."""
    if len(times) < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ArnicaError("the waves' time is not a rising run of numbers")
    end = times[-1] * frequency
    whole = math.floor(end + 1e-6)
    if end - whole > PAST_THE_CYCLE:
        raise ArnicaError(f"the waves end {end - whole:.3f} cycle past a whole cycle, more than {PAST_THE_CYCLE}")
    stop = whole / frequency
    start = stop - cycles / frequency
    if (times[0] - start) * frequency > PAST_THE_CYCLE:
        spanned = (stop - times[0]) * frequency
        raise ArnicaError(f"the waves span {spanned:.3f} cycles before their last whole cycle, not {cycles}")
    return start, stop
