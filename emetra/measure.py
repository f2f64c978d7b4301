"""Emetra measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


def read_table(path, columns):
    """Read an ngspice wrdata file whose vectors share one time axis.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Returns the time and a dict of the named vectors.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(
            f"{path}: expected {2 * len(columns)} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, volts, level, edge):
    """Times at which volts crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ring_period(time, line_out, level, start, stop, periods_needed=3):
    """Ring period from the rising edges at the line's output between start and stop."""
    edges = crossings(time, line_out, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < periods_needed + 1:
        raise MeasureError(
            f"only {len(edges)} rising edges of the ring between {start:.4e} and {stop:.4e} s")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def sample_codes(time, outputs, level, sample_times):
    """Comparator code (number of ones) at each sample time."""
    if len(outputs) != 7:
        raise MeasureError(f"expected 7 comparator outputs, got {len(outputs)}")
    if len(sample_times) == 0:
        raise MeasureError("no sample times")
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    codes = np.zeros(len(sample_times), dtype=int)
    for volts in outputs:
        values = np.interp(sample_times, time, volts)
        undecided = np.abs(values - level) < 0.25 * level
        if np.any(undecided):
            raise MeasureError(
                f"a comparator output is between the rails at {sample_times[np.argmax(undecided)]:.4e} s")
        codes += values > level
    return codes


def skew_from_codes(codes, full_scale_ps):
    """Skew t_B - t_A read from the code stream and the calibrated full scale."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if np.any((codes < 0) | (codes > 7)):
        raise MeasureError("a code lies outside 0 to 7")
    if not full_scale_ps > 0:
        raise MeasureError(f"full scale {full_scale_ps} is not positive")
    return (codes.mean() - 3.5) * full_scale_ps / 7.0


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply, from its ngspice branch current.

    ngspice counts a source's current positive from its plus node through the
    source, so a supply that delivers power shows a negative current.
    """
    current = np.asarray(current, dtype=float)
    if current.shape != np.shape(time):
        raise MeasureError(f"the supply current has {current.size} points against {np.size(time)} times")
    if not stop > start:
        raise MeasureError("the power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    energy = -volts * np.trapezoid(values, grid)
    power = energy / (stop - start)
    if not math.isfinite(power) or power <= 0:
        raise MeasureError(f"supply power {power} W is not positive: check the current's sign")
    return power


def check_waveform(time, volts):
    if np.shape(time) != np.shape(volts) or np.size(time) < 2:
        raise MeasureError(f"a waveform of {np.size(volts)} points on {np.size(time)} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("a waveform holds values that are not finite")


def cycle_edges(time, volts, level, edge, starts, stops):
    """The one crossing of level in each window from starts[k] up to stops[k]."""
    check_waveform(time, volts)
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.size == 0 or starts.shape != stops.shape:
        raise MeasureError("the cycle windows are empty or unmatched")
    if np.any(stops <= starts):
        raise MeasureError("a cycle window ends before it starts")
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise MeasureError("a cycle window lies outside the waveform")
    found = crossings(time, volts, level, edge)
    edges = np.empty(starts.size)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        inside = found[(found >= start) & (found < stop)]
        if inside.size != 1:
            raise MeasureError(
                f"{inside.size} {edge} edges between {start:.4e} and {stop:.4e} s, expected one")
        edges[index] = inside[0]
    return edges


def pfd_leads(time, a, b, level, starts, stops):
    """Lead of A over B at the phase detector, t_B - t_A of the rising edges in each cycle."""
    return cycle_edges(time, b, level, "rise", starts, stops) - \
        cycle_edges(time, a, level, "rise", starts, stops)


def values_at(time, volts, times):
    """The waveform at each of times, by linear interpolation."""
    check_waveform(time, volts)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no times to sample")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, time, volts)


def values_before_falls(time, clock, volts, level, starts, stops, lead):
    """volts taken lead seconds before clock falls after its one rising edge in each cycle."""
    rises = cycle_edges(time, clock, level, "rise", starts, stops)
    ends = np.minimum(rises + (np.asarray(stops) - np.asarray(starts)), time[-1])
    falls = cycle_edges(time, clock, level, "fall", rises, ends)
    return values_at(time, volts, falls - lead)


CYCLE_COLUMNS = ["cycle", "lead_ps", "vint_v", "code", "judged"]


def read_cycle_table(path):
    """Read the loop's per-cycle table.

    Returns a dict of arrays keyed by CYCLE_COLUMNS. The cycles must run
    one by one without a gap, the codes must lie in 0 to 7 and the judged
    flags must be 0 or 1.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not lines or lines[0] != CYCLE_COLUMNS:
        raise MeasureError(f"{path}: the header is not {' '.join(CYCLE_COLUMNS)}")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: holds no cycles")
    if any(len(row) != len(CYCLE_COLUMNS) for row in rows):
        raise MeasureError(f"{path}: a row has other than {len(CYCLE_COLUMNS)} columns")
    try:
        columns = {name: np.array([float(row[index]) for row in rows])
                   for index, name in enumerate(CYCLE_COLUMNS)}
    except ValueError as error:
        raise MeasureError(f"{path}: a row can't be read: {error}") from error
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise MeasureError(f"{path}: holds values that are not finite")
    if np.any(np.diff(columns["cycle"]) != 1):
        raise MeasureError(f"{path}: the cycles do not follow one another")
    codes, judged = columns["code"], columns["judged"]
    if np.any((codes < 0) | (codes > 7) | (codes != np.round(codes))):
        raise MeasureError(f"{path}: a code is not a whole number from 0 to 7")
    if np.any((judged != 0) & (judged != 1)):
        raise MeasureError(f"{path}: a judged flag is neither 0 nor 1")
    return columns


def offset_split(table, skew_ps, full_scale_ps):
    """Split the loop's signed skew error into the lines' term and the mean lead.

    The codes of the judged cycles give the reading. Each judged code sets
    the variable line for the next cycle, so the mean lead t_B - t_A at the
    phase detector is taken over the cycles that follow the judged ones. The
    loop holds that mean at the phase detector and pump's own zero, and
    the signed error is the line term less the mean lead. Returns
    (signed_error_ps, line_offset_ps, mean_lead_ps).
    """
    judged = np.nonzero(table["judged"] == 1)[0]
    if judged.size == 0:
        raise MeasureError("no cycle of the table is judged")
    if np.any(np.diff(judged) != 1):
        raise MeasureError("the judged cycles are not consecutive")
    if judged[-1] + 1 >= table["cycle"].size:
        raise MeasureError("the table ends before the cycle after the last judged one")
    reading = skew_from_codes(table["code"][judged].astype(int), full_scale_ps)
    signed_error = reading - skew_ps
    mean_lead = float(np.mean(table["lead_ps"][judged + 1]))
    return signed_error, signed_error + mean_lead, mean_lead
