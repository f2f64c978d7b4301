"""Emetra phase detector and pump transfer."""

import re

import numpy as np

from emetra.measure import MeasureError, check_waveform, crossings

SWEEP_LINE = re.compile(r"^sweep trim (\d+) cycle (\d+) lead_ps (-?\d+(?:\.\d+)?)\s*$")
SWEEP_START = re.compile(r"^sweep\b")

# Slopes below this, in mV/ps, count as flat
FLAT_MV_PER_PS = 1e-6


def read_schedule(text):
    """Nominal lead of every cycle of each trim's sweep, from the deck's log.

    Returns {trim: [lead_ps of cycle 0, cycle 1, ...]}.
    """
    schedule = {}
    for line in text.splitlines():
        found = SWEEP_LINE.match(line.strip())
        if not found:
            if SWEEP_START.match(line.strip()):
                raise MeasureError(f"unreadable sweep line: {line.strip()!r}")
            continue
        trim, cycle, lead = int(found[1]), int(found[2]), float(found[3])
        leads = schedule.setdefault(trim, [])
        if cycle != len(leads):
            raise MeasureError(f"trim {trim}: cycle {cycle} is out of order")
        leads.append(lead)
    if not schedule:
        raise MeasureError("the log holds no sweep schedule")
    return schedule


def cycle_transfer(time, a_d, b_d, vint, level, nominal_ps, settle_cycles,
                   before_s=0.5e-9, tolerance_ps=5.0, end_s=None):
    """Lead at the phase detector and change of V_int in each swept cycle.

    A cycle runs from just before its first rising edge to just before the
    next cycle's. The first settle_cycles cycles are not returned. Without
    end_s the last cycle only closes the sweep and is not returned either;
    with end_s the last cycle runs to end_s and is returned. Leads are
    t_B - t_A in ps and changes in mV.
    """
    time, a_d, b_d, vint = (np.asarray(x, dtype=float) for x in (time, a_d, b_d, vint))
    for volts in (a_d, b_d, vint):
        check_waveform(time, volts)
    rise_a = crossings(time, a_d, level, "rise")
    rise_b = crossings(time, b_d, level, "rise")
    count = len(nominal_ps)
    closing = 1 if end_s is None else 0
    if count < settle_cycles + 1 + closing:
        raise MeasureError(f"{count} cycles leave nothing to measure after {settle_cycles} to settle")
    if len(rise_a) != count or len(rise_b) != count:
        raise MeasureError(f"expected {count} rising edges on each input, got {len(rise_a)} and {len(rise_b)}")
    leads = (rise_b - rise_a) * 1e12
    off = np.abs(leads - np.asarray(nominal_ps))
    if np.any(off > tolerance_ps):
        worst = int(np.argmax(off))
        raise MeasureError(f"cycle {worst} has a lead of {leads[worst]:.2f} ps against {nominal_ps[worst]} ps")
    starts = np.minimum(rise_a, rise_b) - before_s
    if starts[0] < time[0]:
        raise MeasureError("the first cycle starts before the waveform")

    # Close the last cycle at end_s, at least a cycle after its start
    if end_s is not None:
        spacing = np.median(np.diff(starts)) if count > 1 else 0.0
        if end_s > time[-1]:
            raise MeasureError(f"the waveform ends at {time[-1]:.4e} s, before the last cycle's end")
        if end_s - starts[-1] < 0.9 * spacing or end_s <= max(rise_a[-1], rise_b[-1]):
            raise MeasureError(f"the last cycle ends at {end_s:.4e} s, early against the others")
        starts = np.append(starts, end_s)

    levels = np.interp(starts, time, vint)
    changes = np.diff(levels) * 1e3
    return leads[settle_cycles:count - closing], changes[settle_cycles:]


def sign_changes(leads, changes):
    """Leads at which the changes, sorted by lead, change sign, by linear interpolation."""
    zeros = []
    for index in range(len(leads) - 1):
        v0, v1 = changes[index], changes[index + 1]
        if v0 == 0:
            zeros.append(leads[index])
        elif v0 * v1 < 0:
            zeros.append(leads[index] + v0 * (leads[index + 1] - leads[index]) / (v0 - v1))
    if changes[-1] == 0:
        zeros.append(leads[-1])
    return zeros


def sorted_sweep(leads_ps, changes_mv, least):
    """Leads and changes of a sweep as arrays, sorted by lead, after checking them."""
    leads = np.asarray(leads_ps, dtype=float)
    changes = np.asarray(changes_mv, dtype=float)
    if leads.shape != changes.shape or leads.ndim != 1 or leads.size < least:
        raise MeasureError(f"the sweep needs matching leads and changes, {least} or more")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(changes))):
        raise MeasureError("the sweep holds values that are not finite")
    order = np.argsort(leads)
    leads, changes = leads[order], changes[order]
    if np.any(np.diff(leads) <= 0):
        raise MeasureError("two cycles of the sweep have the same lead")
    return leads, changes


def zero_crossing(leads_ps, changes_mv, reach=2.0):
    """Lead at which the change of V_int crosses zero, read as transfer_figures reads it.

    Where no two points bracket a sign change, the crossing is extrapolated
    from a line fitted to all points, at most reach times the largest lead
    taken. Returns the crossing in ps and whether it was extrapolated.
    """
    leads, changes = sorted_sweep(leads_ps, changes_mv, 3)

    # Fit a line to check the direction and to extrapolate
    slope, intercept = np.polyfit(leads, changes, 1)
    if slope > -FLAT_MV_PER_PS:
        raise MeasureError(f"V_int does not fall as A leads (slope {slope:.4g} mV/ps)")
    zeros = sign_changes(leads, changes)
    if zeros:
        return max(zeros, key=abs), False
    zero = -intercept / slope
    if abs(zero) > reach * np.max(np.abs(leads)):
        raise MeasureError(f"the line crosses zero at {zero:.2f} ps, beyond {reach:g} times the leads taken")
    return zero, True


def transfer_figures(leads_ps, changes_mv, side_ps=50.0):
    """Zero crossing, slope match and wrong-way steps of one transfer sweep.

    V_int falls as A moves ahead of B, so the change must fall as lead_ps rises. The
    zero crossing is interpolated between the two points that bracket a sign
    change; where several do, the one farthest from zero lead is returned.
    Each side's slope is a least-squares fit over leads of at least side_ps,
    and the mismatch is their difference over their mean, in %.
    """
    leads, changes = sorted_sweep(leads_ps, changes_mv, 4)

    # Find each sign change
    zeros = sign_changes(leads, changes)
    if not zeros:
        raise MeasureError("the transfer does not cross zero within the sweep")
    zero = max(zeros, key=abs)

    # Fit each side
    a_side = leads >= side_ps
    b_side = leads <= -side_ps
    if a_side.sum() < 2 or b_side.sum() < 2:
        raise MeasureError(f"each side needs two points beyond {side_ps} ps")
    slope_a = np.polyfit(leads[a_side], changes[a_side], 1)[0]
    slope_b = np.polyfit(leads[b_side], changes[b_side], 1)[0]
    # Slopes of opposite sign give 200 %, and two flat sides can't be compared
    if abs(slope_a) < FLAT_MV_PER_PS and abs(slope_b) < FLAT_MV_PER_PS:
        raise MeasureError("both sides of the transfer are flat")
    mismatch = 200 * abs(slope_a - slope_b) / (abs(slope_a) + abs(slope_b))

    return {
        "zero_crossing_ps": zero,
        "zero_crossings": len(zeros),
        "slope_a_mv_per_ps": slope_a,
        "slope_b_mv_per_ps": slope_b,
        "slope_mismatch_pct": mismatch,
        "wrong_steps": int(np.sum(np.diff(changes) > 0)),
    }
