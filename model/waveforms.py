import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays keyed by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or header[0] not in ("time", "frequency"):
        raise WaveformError(f"{path}: no time or frequency column in the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: {header[0]} does not increase")
    table = {header[0]: scale}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def value_at(table, name, time):
    """Level of a waveform at one instant, interpolated linearly."""
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{name}: {time:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    return float(np.interp(time, times, table[name]))


def change(table, name, start, end):
    return value_at(table, name, end) - value_at(table, name, start)


def pair_difference(table, line, line_bar, time):
    return value_at(table, line, time) - value_at(table, line_bar, time)


def pair_signal(table, line, line_bar, before_word_line, before_sense):
    """Change in pair difference from just before the word line rises to just before sense."""
    return (pair_difference(table, line, line_bar, before_sense)
            - pair_difference(table, line, line_bar, before_word_line))


def integrated_rms(table, name):
    """Root of the area under the square of a noise density over its frequency column."""
    frequency = table["frequency"]
    density = table[name]
    if np.any(density < 0):
        raise WaveformError(f"{name}: negative noise density")
    area = float(np.sum(0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)))
    return area ** 0.5


def worst(values, largest=True):
    """Name and value of the largest (or smallest) figure of a dictionary."""
    if not values:
        raise WaveformError("no figures to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]
