import numpy as np


def fundamental(time, value, frequency, start, stop, points_per_cycle=512):
    """Complex amplitude of the fundamental over whole cycles, by an FFT of the wave resampled evenly."""
    cycles = round((stop - start) * frequency)
    grid = start + np.arange(cycles * points_per_cycle) / (points_per_cycle * frequency)
    spectrum = np.fft.rfft(np.interp(grid, time, value))
    return 2 * spectrum[cycles] / len(grid)


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    text = path.read_text()
    header = text.split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names over {data.shape} values")
    return {name: data[:, k] for k, name in enumerate(header)}
