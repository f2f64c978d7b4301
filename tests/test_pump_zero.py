"""Tests of the pump_zero post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pump_zero.py"

PERIOD = 20e-9
FIRST = 15e-9
SETTLE = 6
LEADS_PS = [0] * SETTLE + [0, 5, -5, 10, -10]
SLOPE_MV_PER_PS = -0.47


def write_table(path, zero_ps, settle_mv=(3.4, 0.7, 1.1, 1.2, -0.4, 0.3)):
    """A zero_N.dat whose settled cycles cross zero at zero_ps."""
    count = len(LEADS_PS)
    stop = FIRST + count * PERIOD - 0.5e-9
    time = np.arange(0, stop + 0.5e-12, 5e-12)
    rise_b = FIRST + np.arange(count) * PERIOD
    rise_a = rise_b - np.array(LEADS_PS) * 1e-12

    # Square both inputs, high for half a period, with 20 ps edges
    def logic(rises):
        phase = (time[:, None] - rises[None, :]) / 20e-12 + 0.5
        return 1.8 * np.max(np.clip(phase, 0, 1) * np.clip(PERIOD / 2 / 20e-12 - phase + 1, 0, 1), axis=1)

    # Step V_int 1 ns after the later edge: the settle cycles, then the fitted line
    steps = list(settle_mv) + [SLOPE_MV_PER_PS * (lead - zero_ps) for lead in LEADS_PS[SETTLE:]]
    ramps = np.clip((time[:, None] - np.maximum(rise_a, rise_b)[None, :] - 1e-9) / 200e-12, 0, 1)
    vint = 0.9 + ramps @ (np.array(steps) * 1e-3)
    columns = [time, logic(rise_a), time, logic(rise_b), time, vint]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def write_run(folder, zeros, log="pump_zero_run.txt"):
    """The deck's log and a table for each trim, {trim: zero_ps}."""
    shutil.copy(CASES / log, folder / "run.log")
    for trim, zero_ps in zeros.items():
        write_table(folder / f"zero_{trim}.dat", zero_ps)


def run_script(folder, *arguments, corner="tt"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    environment.pop("SIGNOFF_CORNER", None)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("zero_ps", [6.2, -11.4])
def test_calibration_trim_known_answer(tmp_path, zero_ps):
    write_run(tmp_path, {4: zero_ps})
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["zero_crossing_ps"] == pytest.approx(zero_ps, abs=0.05)
    assert values["zero_offset_ps"] == pytest.approx(abs(zero_ps), abs=0.05)


@pytest.mark.parametrize("zeros, worst", [
    ({1: -7.3, 4: 2.1, 7: 4.4}, 7.3),
    ({1: 4.4, 4: 2.1, 7: -7.3}, 7.3),
    ({1: 0.8, 4: 5.9, 7: -1.6}, 5.9),
])
def test_three_trims_pick_the_worst(tmp_path, zeros, worst):
    print(f"checking trims {zeros}")
    write_run(tmp_path, zeros, log="pump_zero_trims_run.txt")
    result = run_script(tmp_path, "--trims", "1,4,7")
    print(result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    for trim, zero_ps in zeros.items():
        assert values[f"zero_crossing_trim{trim}_ps"] == pytest.approx(zero_ps, abs=0.05)
    assert values["zero_offset_worst_ps"] == pytest.approx(worst, abs=0.05)


def test_fails_on_missing_or_garbled_input(tmp_path):
    cases = ["no table", "garbled table", "no run.log", "another corner", "no corner", "an unknown corner",
             "a log cut before the sweep", "one trim where three were asked"]
    for name in cases:
        print(f"checking a run with {name}")
        folder = tmp_path / name.replace(" ", "_")
        folder.mkdir()
        write_run(folder, {4: 2.0})
        arguments, corner = [], "tt"
        if name == "no table":
            (folder / "zero_4.dat").unlink()
        elif name == "garbled table":
            shutil.copy(CASES / "garbled_table.dat", folder / "zero_4.dat")
        elif name == "no run.log":
            (folder / "run.log").unlink()
        elif name == "another corner":
            corner = "ff_hot"
        elif name == "no corner":
            corner = None
        elif name == "an unknown corner":
            corner = "sf_hot"
        elif name == "a log cut before the sweep":
            text = (folder / "run.log").read_text()
            (folder / "run.log").write_text(text.split("sweep trim")[0])
        else:
            arguments = ["--trims", "1,4,7"]
        result = run_script(folder, *arguments, corner=corner)
        assert result.returncode != 0
        assert "zero_crossing" not in result.stdout
        assert "zero_offset" not in result.stdout
