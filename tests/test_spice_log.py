"""Tests of the ngspice log checks."""

from pathlib import Path

import pytest

from emetra import spice_log

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, method", [
    ("op_newton_events.txt", "newton"),
    ("op_true_gmin_ring.txt", "true gmin stepping"),
    ("op_true_gmin_loop.txt", "true gmin stepping"),
    ("op_source_after_gmin.txt", "source stepping"),
    ("op_source_after_spice3_gmin.txt", "source stepping"),
])
def test_converged_operating_points_pass(name, method):
    print(f"checking {name}")
    assert spice_log.operating_point(case(name)) == method


@pytest.mark.parametrize("name", [
    "op_failed.txt",
    "op_failed_events.txt",
    "op_transient_op.txt",
    "op_transient_op_events.txt",
    "op_garbled.txt",
])
def test_failed_or_garbled_operating_points_fail(name):
    print(f"checking {name}")
    with pytest.raises(spice_log.LogError):
        spice_log.operating_point(case(name))


def test_transient_op_is_named_as_the_cause():
    with pytest.raises(spice_log.LogError, match="transient op"):
        spice_log.operating_point(case("op_transient_op.txt"))


def test_cut_logs_fail():
    lines = case("op_true_gmin_ring.txt").splitlines(keepends=True)
    # Cut after the failed dynamic gmin, inside true gmin, and before the solution
    for end in (2, 3, lines.index("Initial Transient Solution\n")):
        print(f"checking the ring log cut after line {end}")
        with pytest.raises(spice_log.LogError):
            spice_log.operating_point("".join(lines[:end]))


def test_two_transients_in_one_log_fail():
    text = case("op_newton_events.txt")
    with pytest.raises(spice_log.LogError, match="2 initial transient solutions"):
        spice_log.operating_point(text + text)


def test_each_transient_of_a_sweep_counts():
    # A deck that runs one transient a trim gives one solution each
    text = case("op_newton_events.txt")
    assert spice_log.operating_point(text * 3, transients=3) == "newton"
    with pytest.raises(spice_log.LogError, match="2 initial transient solutions, not 3"):
        spice_log.operating_point(text * 2, transients=3)
    with pytest.raises(spice_log.LogError, match="4 initial transient solutions, not 3"):
        spice_log.operating_point(text * 4, transients=3)


def test_event_alternations_fail():
    # The warning ngspice gives when the analog and event solutions never agree
    text = case("op_newton_events.txt") + \
        "Warning: Too many analog/event-driven solution alternations\n"
    with pytest.raises(spice_log.LogError):
        spice_log.operating_point(text)


def test_a_later_method_after_a_failure_is_the_one_named():
    # ngspice's own messages, with its unterminated "Trying gmin" progress lines
    text = ("Note: Starting dynamic gmin stepping\n"
            "Trying gmin =   1.0000E-03 Note: One successful gmin step\n"
            "Trying gmin =   1.0000E-04 Warning: Further gmin increment\n"
            "Warning: Last gmin step failed\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\n"
            "Trying gmin =   1.0000E-12 Note: One successful gmin step\n"
            "Note: True gmin stepping completed\n"
            "Initial Transient Solution\n")
    assert spice_log.operating_point(text) == "true gmin stepping"


def test_empty_and_missing_logs_fail(tmp_path):
    with pytest.raises(spice_log.LogError):
        spice_log.operating_point("")
    with pytest.raises(spice_log.LogError):
        spice_log.operating_point(spice_log.read_log(CASES / "op_newton_events.txt")[:0])
    with pytest.raises(spice_log.LogError):
        spice_log.read_log(tmp_path / "absent.log")
