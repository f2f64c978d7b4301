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
