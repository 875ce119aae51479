import numpy as np
from scipy.integrate import cumulative_trapezoid

FIELD_TOLERANCE = 1e-3
MIN_ROWS = 10


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Return time and the named columns of an ngspice wrdata table as arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # header
    numbered = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header = numbered[0][1]
    rows = numbered[1:]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in the header")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    # values
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header names {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number}: '{field}' is not a number") from None
        raise MeasureError(f"{path}: table cannot be converted to numbers") from None
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {rows[bad[0]][0]}: value is not finite")
    time = data[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        raise MeasureError(f"{path}: line {rows[bad[0] + 1][0]}: time does not increase")

    table = {"time": time}
    for name in columns:
        table[name] = data[:, header.index(name)]
    return table


def threshold(values):
    return 0.5 * values.max()


def crossings(time, values, level, rising=None):
    """Times where values cross level, interpolated between samples."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == rising]
    before, after = time[index], time[index + 1]
    low, high = values[index], values[index + 1]
    return before + (level - low) * (after - before) / (high - low)


def chop_edges(path, table):
    """Rising edges of chop and the mean chopping period between them."""
    edges = crossings(table["time"], table["chop"], threshold(table["chop"]), rising=True)
    if edges.size < 2:
        raise MeasureError(f"{path}: chop has {edges.size} rising edges, at least 2 needed")
    return edges, (edges[-1] - edges[0]) / (edges.size - 1)


def segments(time, field, period):
    """Constant-field stretches as (value, start, end).

    A stretch ends where b leaves its first sample by more than the tolerance.
    Ramp samples form stretches far shorter than a chopping period, so such
    short stretches are dropped.
    """
    values = field.tolist()
    found = []
    first = 0
    for index in range(1, len(values) + 1):
        if index < len(values) and abs(values[index] - values[first]) <= FIELD_TOLERANCE:
            continue
        if time[index - 1] - time[first] >= period:
            found.append((float(np.median(field[first:index])), time[first], time[index - 1]))
        first = index
    return found


def find_segment(path, found, value):
    """The last segment at the given field."""
    matches = [segment for segment in found if abs(segment[0] - value) <= FIELD_TOLERANCE]
    if not matches:
        raise MeasureError(f"{path}: no constant-field segment at {value:+g} mT")
    return matches[-1]


def last_periods(path, edges, segment, periods, label=None):
    """Start and end of the last whole chopping periods inside a segment (value, start, end)."""
    value, start, end = segment
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < periods + 1:
        whole = max(inside.size - 1, 0)
        label = label or f"segment at {value:+g} mT"
        raise MeasureError(f"{path}: {label} holds {whole} whole chopping periods, {periods} needed")
    return inside[-periods - 1], inside[-1]


def clip(time, values, start, end):
    inner = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inner], [end]))
    return grid, np.interp(grid, time, values)


def average(time, values, start, end):
    grid, clipped = clip(time, values, start, end)
    return np.trapezoid(clipped, grid) / (end - start)


def demodulate(path, time, sense, chop, short, start, end):
    """Average of vs times +1 (chop low) or -1 (chop high) over the time short is low.

    The grid is refined at the logic crossings, so the sign and the gate are
    constant on every trapezoid.
    """
    chop_level, short_level = threshold(chop), threshold(short)
    cuts = np.concatenate((crossings(time, chop, chop_level), crossings(time, short, short_level)))
    grid = np.union1d(clip(time, sense, start, end)[0], cuts[(cuts > start) & (cuts < end)])
    values = np.interp(grid, time, sense)

    middle = 0.5 * (grid[1:] + grid[:-1])
    sign = np.where(np.interp(middle, time, chop) > chop_level, -1.0, 1.0)
    open_time = np.diff(grid) * (np.interp(middle, time, short) <= short_level)
    if open_time.sum() <= 0:
        raise MeasureError(f"{path}: short is high over the whole window")
    return np.sum(0.5 * (values[1:] + values[:-1]) * sign * open_time) / open_time.sum()


def moving_average(time, values, period, at):
    """Trailing one-period average at the times in at, each at least one period after the first sample."""
    integral = cumulative_trapezoid(values, time, initial=0.0)
    return (np.interp(at, time, integral) - np.interp(at - period, time, integral)) / period


def last_band_exit(at, mean, final, band):
    """Time at which mean last leaves final +/- band, interpolated, or None if it never does.

    A mean still outside the band at its last sample raises MeasureError.
    """
    excess = np.abs(mean - final) - band
    outside = np.flatnonzero(excess > 0)
    if not outside.size:
        return None
    last = outside[-1]
    if last == at.size - 1:
        raise MeasureError("outside the band at the end")
    return at[last] + excess[last] / (excess[last] - excess[last + 1]) * (at[last + 1] - at[last])

