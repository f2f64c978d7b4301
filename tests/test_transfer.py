"""Tests of the pump transfer measurements."""

import numpy as np
import pytest

from emetra import transfer
from emetra.measure import MeasureError

PERIOD = 2e-9
FIRST = 1e-9
SETTLE = 2
NOMINAL = [0.0, 0.0, 300.0, -150.0, 80.0, -60.0, 0.0]
STEPS_MV = [5.0, -3.0, -12.0, 6.0, -3.2, 2.4, 7.0]
LEVEL = 0.9

SWEEP_STEPS = list(range(5, 55, 5)) + list(range(100, 450, 50))
DECK_LEADS = np.array([0.0] + [sign * step for step in SWEEP_STEPS for sign in (1, -1)])


def logic(time, rises, width, edge=20e-12, high=1.8):
    """Pulses sampled on time, each crossing mid-supply at its rise and width later."""
    corners = [(time[0], 0.0)]
    for rise in np.sort(rises):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                    (rise + width - edge / 2, high), (rise + width + edge / 2, 0.0)]
    corners.append((time[-1], 0.0))
    corner_time, corner_volts = (np.array(column) for column in zip(*corners))
    return np.interp(time, corner_time, corner_volts)


def sweep(leads_ps=NOMINAL, steps_mv=STEPS_MV):
    """A_d, B_d and a V_int staircase that steps after the later rising edge of each cycle."""
    count = len(leads_ps)
    time = np.arange(0, FIRST + count * PERIOD, 1e-12)
    rise_b = FIRST + np.arange(count) * PERIOD
    rise_a = rise_b - np.asarray(leads_ps) * 1e-12

    # Give the inputs unequal widths, so that falling edges would read other leads
    a_d = logic(time, rise_a, 1.0e-9)
    b_d = logic(time, rise_b, 0.7e-9)

    # Ramp each step over 200 ps
    ramps = np.clip((time - np.maximum(rise_a, rise_b)[:, None]) / 200e-12, 0, 1)
    vint = 0.9 + np.sum(np.asarray(steps_mv)[:, None] * 1e-3 * ramps, axis=0)
    return time, a_d, b_d, vint, rise_a, rise_b


def schedule_log(leads, trim=1):
    return "\n".join(f"sweep trim {trim} cycle {cycle} lead_ps {lead:g}" for cycle, lead in enumerate(leads))


def test_read_schedule_known_answer():
    log = "\n".join([
        "Circuit: emetra pump transfer",
        schedule_log([0, 0, 5, -5]),
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        schedule_log([0, 350, -350.5], trim=4),
    ])
    assert transfer.read_schedule(log) == {1: [0.0, 0.0, 5.0, -5.0], 4: [0.0, 350.0, -350.5]}


def test_read_schedule_rejects_an_empty_or_garbled_log():
    cases = {
        "empty": "",
        "no sweep lines": "Circuit: emetra pump transfer\nNo. of Data Rows : 2001\n",
        "skipped cycle": schedule_log([0, 0]) + "\nsweep trim 1 cycle 3 lead_ps 5",
        "repeated cycle": schedule_log([0, 0]) + "\nsweep trim 1 cycle 1 lead_ps 5",
        "first cycle missing": "sweep trim 1 cycle 1 lead_ps 0",
    }
    for name, log in cases.items():
        print(f"checking a log with {name}")
        with pytest.raises(MeasureError):
            transfer.read_schedule(log)


def test_read_schedule_rejects_a_truncated_sweep_line():
    with pytest.raises(MeasureError):
        transfer.read_schedule(schedule_log([0, 0, 5]) + "\nsweep trim 1 cycle 3 lead_ps")


def test_cycle_transfer_known_answer():
    time, a_d, b_d, vint, _, _ = sweep()
    leads, changes = transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, NOMINAL, SETTLE)
    assert leads == pytest.approx([300.0, -150.0, 80.0, -60.0], abs=1e-3)
    assert changes == pytest.approx([-12.0, 6.0, -3.2, 2.4], abs=1e-6)


def test_cycle_transfer_lead_sign_follows_the_inputs():
    time, a_d, b_d, vint, _, _ = sweep()
    swapped = [-lead for lead in NOMINAL]
    leads, changes = transfer.cycle_transfer(time, b_d, a_d, vint, LEVEL, swapped, SETTLE)
    assert leads == pytest.approx([-300.0, 150.0, -80.0, 60.0], abs=1e-3)
    assert changes == pytest.approx([-12.0, 6.0, -3.2, 2.4], abs=1e-6)

    # Reject swapped inputs against the deck's own schedule
    with pytest.raises(MeasureError):
        transfer.cycle_transfer(time, b_d, a_d, vint, LEVEL, NOMINAL, SETTLE)


def test_cycle_transfer_checks_each_lead_against_its_nominal():
    time, a_d, b_d, vint, _, _ = sweep()
    for off, fails in [(4.0, False), (6.0, True), (-6.0, True)]:
        print(f"checking cycle 3 off its nominal by {off:+.0f} ps")
        nominal = list(NOMINAL)
        nominal[3] += off
        if fails:
            with pytest.raises(MeasureError, match="cycle 3"):
                transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, nominal, SETTLE)
        else:
            leads, _ = transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, nominal, SETTLE)
            assert leads[1] == pytest.approx(-150.0, abs=1e-3)


def test_cycle_transfer_fails_on_missing_or_extra_edges():
    time, a_d, b_d, vint, rise_a, rise_b = sweep()
    cases = {
        "B missing in cycle 4": (a_d, logic(time, np.delete(rise_b, 4), 0.7e-9)),
        "a glitch on A in cycle 3": (logic(time, np.append(rise_a, rise_a[3] + 1.5e-9), 0.2e-9), b_d),
        "A moved from cycle 4 to a late pulse in cycle 6":
            (logic(time, np.append(np.delete(rise_a, 4), rise_a[6] + 1.5e-9), 0.2e-9), b_d),
        "B stuck low": (a_d, np.zeros_like(b_d)),
    }
    for name, (a_case, b_case) in cases.items():
        print(f"checking {name}")
        with pytest.raises(MeasureError):
            transfer.cycle_transfer(time, a_case, b_case, vint, LEVEL, NOMINAL, SETTLE)


def test_cycle_transfer_rejects_a_short_sweep_and_an_early_start():
    time, a_d, b_d, vint, _, _ = sweep()
    with pytest.raises(MeasureError):
        transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, NOMINAL, len(NOMINAL) - 1)

    # Crop the waveform inside the first cycle's lead-in
    kept = time >= 0.6e-9
    with pytest.raises(MeasureError, match="before the waveform"):
        transfer.cycle_transfer(time[kept], a_d[kept], b_d[kept], vint[kept], LEVEL, NOMINAL, SETTLE)


def test_cycle_transfer_rejects_values_that_are_not_finite():
    time, a_d, b_d, vint, rise_a, _ = sweep()
    a_d[np.searchsorted(time, rise_a[3])] = np.nan
    with pytest.raises(MeasureError):
        transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, NOMINAL, SETTLE)


@pytest.mark.parametrize("offset", [7.3, -12.6])
def test_transfer_figures_zero_crossing_of_a_linear_transfer(offset):
    changes = -0.025 * (DECK_LEADS - offset)
    figures = transfer.transfer_figures(DECK_LEADS, changes)
    assert figures["zero_crossing_ps"] == pytest.approx(offset, abs=0.1)
    assert figures["zero_crossings"] == 1
    assert figures["slope_a_mv_per_ps"] == pytest.approx(-0.025, abs=1e-9)
    assert figures["slope_b_mv_per_ps"] == pytest.approx(-0.025, abs=1e-9)
    assert figures["slope_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wrong_steps"] == 0


@pytest.mark.parametrize("slope_a, slope_b", [(-0.02, -0.03), (-0.03, -0.02)])
def test_transfer_figures_slope_mismatch_known_answer(slope_a, slope_b):
    # Expect 40 %, where the larger slope would give 33 % and the smaller 50 %
    changes = np.where(DECK_LEADS > 0, slope_a, slope_b) * DECK_LEADS
    figures = transfer.transfer_figures(DECK_LEADS, changes)
    assert figures["slope_a_mv_per_ps"] == pytest.approx(slope_a, abs=1e-9)
    assert figures["slope_b_mv_per_ps"] == pytest.approx(slope_b, abs=1e-9)
    assert figures["slope_mismatch_pct"] == pytest.approx(40.0, abs=1e-6)
    assert figures["zero_crossing_ps"] == pytest.approx(0.0, abs=0.1)


WIGGLE_LEADS = np.array([-200, -100, -50, -30, -10, 0, 10, 30, 50, 100, 200], dtype=float)
WIGGLE_CHANGES = np.array([4, 2, 1, 0.5, -0.5, 0.5, -0.5, -1, -1.5, -2, -4])


@pytest.mark.parametrize("mirror, worst", [(False, -20.0), (True, 20.0)])
def test_transfer_figures_returns_the_crossing_farthest_from_zero(mirror, worst):
    # Cross at -20, -5 and +5 ps, or mirrored, so that the farthest comes first or last
    leads, changes = WIGGLE_LEADS, WIGGLE_CHANGES
    if mirror:
        leads, changes = -leads, -changes
    figures = transfer.transfer_figures(leads, changes)
    assert figures["zero_crossings"] == 3
    assert figures["zero_crossing_ps"] == pytest.approx(worst, abs=0.1)


def test_transfer_figures_counts_wrong_way_steps():
    changes = -0.02 * DECK_LEADS
    assert transfer.transfer_figures(DECK_LEADS, changes)["wrong_steps"] == 0

    # Plant one step up, from -2.0 mV at 100 ps to -1.5 mV at 150 ps
    one = changes.copy()
    one[DECK_LEADS == 150] = -1.5
    assert transfer.transfer_figures(DECK_LEADS, one)["wrong_steps"] == 1

    # Add a second, from +0.3 mV at -15 ps to +0.35 mV at -10 ps
    two = one.copy()
    two[DECK_LEADS == -10] = 0.35
    assert transfer.transfer_figures(DECK_LEADS, two)["wrong_steps"] == 2


def test_transfer_figures_rejects_bad_sweeps():
    leads = DECK_LEADS
    changes = -0.02 * leads
    repeated = leads.copy()
    repeated[leads == -5] = 5
    cases = {
        "a NaN change": (leads, np.where(leads == 100, np.nan, changes)),
        "an infinite lead": (np.where(leads == -200, -np.inf, leads), changes),
        "no sign change": (leads, changes - 20.0),
        "two cycles at the same lead": (repeated, changes),
        "unmatched lengths": (leads, changes[:-1]),
        "three points": (leads[:3], changes[:3]),
    }
    for name, (lead_case, change_case) in cases.items():
        print(f"checking a sweep with {name}")
        with pytest.raises(MeasureError):
            transfer.transfer_figures(lead_case, change_case)


def test_transfer_figures_needs_two_points_beyond_50_ps_on_each_side():
    leads = np.array([-100, -50, -20, 0, 20, 50, 100], dtype=float)
    changes = -0.02 * leads
    figures = transfer.transfer_figures(leads, changes)
    assert figures["slope_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)
    for side in (1, -1):
        print(f"checking a sweep short on the {'A' if side > 0 else 'B'} side")
        short = np.where(leads == 50 * side, 40 * side, leads)
        with pytest.raises(MeasureError, match="two points beyond"):
            transfer.transfer_figures(short, -0.02 * short)


def test_transfer_figures_rejects_two_flat_sides():
    leads = np.array([-100, -50, -10, 10, 50, 100], dtype=float)
    with pytest.raises(MeasureError, match="flat"):
        transfer.transfer_figures(leads, [0, 0, 0.5, -0.5, 0, 0])


def test_transfer_figures_rejects_two_flat_sides_away_from_zero():
    leads = np.array([-100, -50, -10, 10, 50, 100], dtype=float)
    with pytest.raises(MeasureError, match="flat"):
        transfer.transfer_figures(leads, [2, 2, 0.5, -0.5, -2, -2])


def test_cycle_transfer_to_an_end_returns_the_last_cycle():
    time, a_d, b_d, vint, _, _ = sweep()
    leads, changes = transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, NOMINAL, SETTLE, end_s=time[-1])
    assert leads == pytest.approx([300.0, -150.0, 80.0, -60.0, 0.0], abs=1e-3)
    assert changes == pytest.approx([-12.0, 6.0, -3.2, 2.4, 7.0], abs=1e-6)


def test_cycle_transfer_rejects_an_end_early_or_past_the_waveform():
    time, a_d, b_d, vint, _, rise_b = sweep()
    for name, end in [("past the waveform", time[-1] + 1e-9), ("half a cycle in", rise_b[-1] + PERIOD / 2)]:
        print(f"checking an end {name}")
        with pytest.raises(MeasureError):
            transfer.cycle_transfer(time, a_d, b_d, vint, LEVEL, NOMINAL, SETTLE, end_s=end)


ZERO_LEADS = np.array([0.0, 5.0, -5.0, 10.0, -10.0, 15.0, -15.0])


@pytest.mark.parametrize("offset", [4.6, -13.1])
def test_zero_crossing_known_answer(offset):
    changes = -0.47 * (ZERO_LEADS - offset)
    zero, extrapolated = transfer.zero_crossing(ZERO_LEADS, changes)
    assert zero == pytest.approx(offset, abs=1e-6)
    assert not extrapolated


def test_zero_crossing_reads_as_the_transfer_does():
    # Bend the line: the crossing comes from the two bracketing points, not from a fit
    changes = -0.47 * (ZERO_LEADS - 2.0) + 0.02 * ZERO_LEADS ** 2
    zero, _ = transfer.zero_crossing(ZERO_LEADS, changes)
    order = np.argsort(ZERO_LEADS)
    leads, sorted_changes = ZERO_LEADS[order], changes[order]
    assert zero == pytest.approx(transfer.sign_changes(leads, sorted_changes)[0], abs=1e-9)
    assert zero == pytest.approx(0.0 + 5.0 * changes[0] / (changes[0] - changes[1]), abs=1e-9)


@pytest.mark.parametrize("offset", [21.0, -24.5])
def test_zero_crossing_extrapolates_beyond_the_leads(offset):
    changes = -0.47 * (ZERO_LEADS - offset)
    zero, extrapolated = transfer.zero_crossing(ZERO_LEADS, changes)
    assert zero == pytest.approx(offset, abs=1e-6)
    assert extrapolated


def test_zero_crossing_rejects_bad_input():
    changes = -0.47 * (ZERO_LEADS - 3.0)
    repeated = ZERO_LEADS.copy()
    repeated[2] = 5.0
    cases = {
        "swapped inputs, V_int rising as A leads": (ZERO_LEADS, -changes),
        "a flat transfer": (ZERO_LEADS, np.zeros(7)),
        "a crossing far beyond the leads taken": (ZERO_LEADS, changes - 20.0),
        "a NaN change": (ZERO_LEADS, np.where(ZERO_LEADS == 10, np.nan, changes)),
        "two cycles at the same lead": (repeated, changes),
        "two points": (ZERO_LEADS[:2], changes[:2]),
        "unmatched lengths": (ZERO_LEADS, changes[:-1]),
    }
    for name, (leads, case) in cases.items():
        print(f"checking a crossing with {name}")
        with pytest.raises(MeasureError):
            transfer.zero_crossing(leads, case)
