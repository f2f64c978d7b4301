"""Tests of the Emetra waveform measurements."""

from pathlib import Path

import numpy as np
import pytest

from emetra import measure

CASES = Path(__file__).parent / "cases"


def square(period, duty, start, stop, step=1e-12, high=1.8):
    """A square wave with 20 ps edges."""
    time = np.arange(start, stop, step)
    phase = np.mod(time - start, period) / period
    volts = np.where(phase < duty, high, 0.0)
    edge = 20e-12 / period
    volts = np.where(phase < edge, high * phase / edge, volts)
    volts = np.where((phase >= duty) & (phase < duty + edge), high * (1 - (phase - duty) / edge), volts)
    return time, volts


def test_crossings_rise_and_fall_apart():
    time = np.linspace(0.1e-9, 4e-9, 3901)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    rises = measure.crossings(time, volts, 0.9, "rise")
    falls = measure.crossings(time, volts, 0.9, "fall")
    assert rises == pytest.approx([2e-9], abs=1e-13)
    assert falls == pytest.approx([1e-9, 3e-9], abs=1e-13)


def test_ring_period_known_answer_rising_edges():
    # A 2.0125 ns ring with a 30 % duty cycle: only rising edges count
    ring = 2.0125e-9
    time, volts = square(ring, 0.3, 0, 20e-9)
    period = measure.ring_period(time, volts, 0.9, 1e-9, 19e-9)
    assert period == pytest.approx(ring, abs=0.05e-12)


def test_ring_period_needs_enough_edges():
    time, volts = square(8e-9, 0.5, 0, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.ring_period(time, volts, 0.9, 0, 20e-9)


def test_sample_codes_counts_ones():
    time = np.array([0.0, 1e-9, 2e-9])
    outputs = [np.array([1.8, 1.8, 0.0])] * 3 + [np.array([0.0, 0.0, 1.8])] * 4
    codes = measure.sample_codes(time, outputs, 0.9, np.array([0.5e-9, 2e-9]))
    assert list(codes) == [3, 4]


def test_sample_codes_rejects_an_undecided_output():
    time = np.array([0.0, 1e-9])
    outputs = [np.array([0.9, 0.9])] + [np.array([0.0, 0.0])] * 6
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(time, outputs, 0.9, np.array([0.5e-9]))


def test_sample_codes_rejects_missing_outputs_and_times():
    time = np.array([0.0, 1e-9])
    outputs = [np.array([0.0, 0.0])] * 6
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(time, outputs, 0.9, np.array([0.5e-9]))
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(time, outputs + [outputs[0]], 0.9, np.array([2e-9]))


def test_skew_from_codes_known_answer_and_sign():
    # FS 1421 ps: a unit is 203 ps, so +300 ps reads a mean code of 3.5 + 300/203
    codes = np.array([5] * 125 + [4] * 3)
    assert measure.skew_from_codes(codes, 1421.0) == pytest.approx(299.742, abs=0.01)
    assert measure.skew_from_codes(7 - codes, 1421.0) == pytest.approx(-299.742, abs=0.01)


def test_skew_from_codes_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.skew_from_codes([], 1421.0)
    with pytest.raises(measure.MeasureError):
        measure.skew_from_codes([3, 8], 1421.0)
    with pytest.raises(measure.MeasureError):
        measure.skew_from_codes([3, 4], 0.0)


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    current[50] = -11e-3
    power = measure.mean_power(time, current, 1.8, 2e-9, 8e-9)
    assert power == pytest.approx(1.8e-3 * (1 + 10 * 0.1e-9 / 6e-9), rel=1e-6)


def test_mean_power_rejects_a_swapped_sign_and_bad_windows():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full_like(time, 1e-3), 1.8, 2e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full_like(time, -1e-3), 1.8, 8e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full_like(time, -1e-3), 1.8, 2e-9, 20e-9)


def test_mean_power_fails_without_its_current(tmp_path):
    # A loop table written without the core's supply current
    path = tmp_path / "loop.dat"
    path.write_text(" 0 1.8 0 0.9\n 1e-9 1.8 1e-9 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["i_vdd", "ready", "vint"])
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full(100, -1e-3), 1.8, 2e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, [], 1.8, 2e-9, 8e-9)


def test_read_table_reads_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, vectors = measure.read_table(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(vectors["b"]) == [2, 4]


def test_read_table_rejects_garbled_and_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_table.dat", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "one_vector.dat", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["a"])


def pulses(rises, falls, stop, edge=20e-12, high=1.8):
    """A piecewise-linear logic waveform whose edges cross mid-supply at the given times."""
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                    (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    corners.append((stop, 0.0))
    time, volts = (np.array(column) for column in zip(*corners))
    return time, volts


PERIOD = 20e-9
STARTS = np.arange(3) * PERIOD
STOPS = STARTS + PERIOD


def test_cycle_edges_known_answer_for_each_edge():
    time, volts = pulses(STARTS + 1.1e-9, STARTS + 11.3e-9, 3 * PERIOD)
    rises = measure.cycle_edges(time, volts, 0.9, "rise", STARTS, STOPS)
    falls = measure.cycle_edges(time, volts, 0.9, "fall", STARTS, STOPS)
    assert rises == pytest.approx(STARTS + 1.1e-9, abs=1e-15)
    assert falls == pytest.approx(STARTS + 11.3e-9, abs=1e-15)


def test_cycle_edges_needs_exactly_one_edge_a_cycle():
    # A second pulse in the middle cycle, then a cycle with none
    rises = [1.1e-9, 21.1e-9, 31.1e-9]
    falls = [11.3e-9, 25.0e-9, 35.0e-9]
    time, volts = pulses(rises, falls, 3 * PERIOD)
    with pytest.raises(measure.MeasureError, match="2 rise edges"):
        measure.cycle_edges(time, volts, 0.9, "rise", STARTS, STOPS)
    with pytest.raises(measure.MeasureError, match="0 rise edges"):
        measure.cycle_edges(time, volts, 0.9, "rise", STARTS[::2], STOPS[::2])


def test_cycle_edges_rejects_bad_windows():
    time, volts = pulses(STARTS + 1.1e-9, STARTS + 11.3e-9, 3 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(time, volts, 0.9, "rise", [], [])
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(time, volts, 0.9, "rise", STOPS, STARTS)
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(time, volts, 0.9, "rise", STARTS + PERIOD, STOPS + PERIOD)


def test_pfd_leads_known_answer_and_sign_in_both_orders():
    # A leads by 300 ps, then B leads by 150 ps, then they meet
    a_rises = STARTS + np.array([1.0e-9, 1.2e-9, 1.0e-9])
    b_rises = STARTS + np.array([1.3e-9, 1.05e-9, 1.0e-9])
    # Unequal widths, so that reading the falling edges would give other leads
    time_a, a = pulses(a_rises, a_rises + 10e-9, 3 * PERIOD)
    time_b, b = pulses(b_rises, b_rises + 8e-9, 3 * PERIOD)
    time = np.union1d(time_a, time_b)
    a, b = np.interp(time, time_a, a), np.interp(time, time_b, b)
    leads = measure.pfd_leads(time, a, b, 0.9, STARTS, STOPS)
    assert leads * 1e12 == pytest.approx([300.0, -150.0, 0.0], abs=1e-3)
    swapped = measure.pfd_leads(time, b, a, 0.9, STARTS, STOPS)
    assert swapped * 1e12 == pytest.approx([-300.0, 150.0, 0.0], abs=1e-3)


def test_pfd_leads_fails_on_a_missing_edge():
    a_rises = STARTS + 1.0e-9
    time, a = pulses(a_rises, a_rises + 10e-9, 3 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pfd_leads(time, a, np.zeros_like(a), 0.9, STARTS, STOPS)


def test_values_at_known_answer_and_range():
    time = np.array([0.0, 10e-9, 20e-9])
    volts = np.array([0.9, 1.1, 0.5])
    assert measure.values_at(time, volts, [5e-9, 15e-9]) == pytest.approx([1.0, 0.8])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, volts, [25e-9])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, volts, [])


def test_values_before_falls_known_answer():
    # V_int ramps 50 mV/ns within each cycle and A_d falls at 11.3 ns
    corner_time, corner_volts = pulses(STARTS + 1.1e-9, STARTS + 11.3e-9, 3 * PERIOD)
    time = np.linspace(0, 3 * PERIOD, 60001)
    clock = np.interp(time, corner_time, corner_volts)
    vint = 0.05e9 * np.mod(time, PERIOD)
    values = measure.values_before_falls(time, clock, vint, 0.9, STARTS, STOPS, 50e-12)
    assert values == pytest.approx([0.5625] * 3, abs=1e-4)


def test_values_before_falls_rejects_a_missing_fall_and_garbled_input():
    corner_time, corner_volts = pulses(STARTS + 1.1e-9, STARTS + 11.3e-9, 3 * PERIOD)
    time = np.linspace(0, 3 * PERIOD, 60001)
    clock = np.interp(time, corner_time, corner_volts)
    vint = np.full_like(time, 0.9)
    stuck = np.where(time > 45e-9, 1.8, clock)
    with pytest.raises(measure.MeasureError):
        measure.values_before_falls(time, stuck, vint, 0.9, STARTS, STOPS, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.values_before_falls(time, clock, vint[:-1], 0.9, STARTS, STOPS, 50e-12)
    vint[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.values_before_falls(time, clock, vint, 0.9, STARTS, STOPS, 50e-12)


def cycle_table(codes, leads, judged_from, judged_count):
    """A loop cycle table as read_cycle_table returns it, starting at cycle 10."""
    cycles = np.arange(10, 10 + len(codes), dtype=float)
    judged = np.zeros(len(codes))
    judged[judged_from:judged_from + judged_count] = 1
    return {"cycle": cycles, "lead_ps": np.asarray(leads, dtype=float),
            "vint_v": np.full(len(codes), 0.9), "code": np.asarray(codes, dtype=float), "judged": judged}


def test_offset_split_known_answer_and_both_signs():
    # 128 judged codes read 299.742 ps at FS 1421 ps; the cycles after them lead by 2.5 ps on average
    codes = [3] + [5] * 125 + [4] * 3 + [6]
    leads = [90.0] + [0.0] + [2.5] * 126 + [10.0, -5.0]
    table = cycle_table(codes, leads, 1, 128)
    signed, line, lead = measure.offset_split(table, 300.0, 1421.0)
    assert signed == pytest.approx(-0.258, abs=0.001)
    assert lead == pytest.approx((2.5 * 126 + 10.0 - 5.0) / 128, abs=1e-9)
    assert line == pytest.approx(signed + lead, abs=1e-9)

    # Mirror the loop for -300 ps: codes about 3.5 and leads change sign
    mirrored = cycle_table([7 - code for code in codes], [-value for value in leads], 1, 128)
    signed, line, lead = measure.offset_split(mirrored, -300.0, 1421.0)
    assert signed == pytest.approx(0.258, abs=0.001)
    assert lead == pytest.approx(-(2.5 * 126 + 10.0 - 5.0) / 128, abs=1e-9)
    assert line == pytest.approx(signed + lead, abs=1e-9)


def test_offset_split_takes_the_leads_after_the_judged_codes():
    # Judged codes at rows 1 and 2: their leads are rows 2 and 3, not rows 1 and 2 or 0 and 1
    table = cycle_table([3, 5, 5, 2], [-8.0, 1.0, 3.0, 7.0], 1, 2)
    signed, line, lead = measure.offset_split(table, 250.0, 1400.0)
    assert lead == pytest.approx(5.0)
    assert signed == pytest.approx(50.0)
    assert line == pytest.approx(55.0)


def test_offset_split_needs_the_cycle_after_the_last_judged_one():
    table = cycle_table([4, 4, 4], [0.0, 1.0, 2.0], 1, 2)
    with pytest.raises(measure.MeasureError):
        measure.offset_split(table, 0.0, 1400.0)
    table = cycle_table([4, 4, 4], [0.0, 1.0, 2.0], 0, 0)
    with pytest.raises(measure.MeasureError):
        measure.offset_split(table, 0.0, 1400.0)


def test_read_cycle_table_round_trip(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("# note\ncycle lead_ps vint_v code judged\n11 -4.1 0.9 5 0\n12 2.2 0.89 4 1\n13 3.0 0.91 5 0\n")
    table = measure.read_cycle_table(path)
    assert list(table["cycle"]) == [11, 12, 13]
    assert list(table["lead_ps"]) == [-4.1, 2.2, 3.0]
    assert list(table["judged"]) == [0, 1, 0]
    signed, line, lead = measure.offset_split(table, 0.0, 1400.0)
    assert (signed, lead) == (pytest.approx(100.0), pytest.approx(3.0))


def test_read_cycle_table_rejects_garbled_and_missing_tables(tmp_path):
    for name in ("cycles_gap.txt", "cycles_garbled.txt", "cycles_bad_code.txt", "garbled_table.dat"):
        with pytest.raises(measure.MeasureError):
            measure.read_cycle_table(CASES / name)
    with pytest.raises(measure.MeasureError):
        measure.read_cycle_table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("cycle lead_ps vint_v code judged\n")
    with pytest.raises(measure.MeasureError):
        measure.read_cycle_table(empty)
