"""Tests of the crossings table."""

import math
from pathlib import Path

from emetra import crossings

CASES = Path(__file__).parent / "cases"


def test_figures_and_verdicts_are_read():
    figures, verdicts = crossings.read_output((CASES / "crossings_failed_run.txt").read_text())
    assert figures["ota_loop"]["reset_phase_margin_deg"] == 57.668
    assert verdicts["ota_gain"][0] == "met"
    assert verdicts["r2_ring_matches_pass"][0] == "missed"


def test_error_in_place_of_figures_is_no_figures():
    figures, _ = crossings.read_output((CASES / "crossings_failed_run.txt").read_text())
    assert figures["ota_bad"] is None


def test_missing_run_and_nan_figure_are_reported():
    figures, _ = crossings.read_output((CASES / "crossings_failed_run.txt").read_text())
    assert math.isnan(figures["ring_div"]["ring_period_ratio"])
    missing = crossings.missing_figures(figures)
    assert "ring_div: no ring_period_ratio" in missing
    assert "line_add: no figures" in missing
    assert not any(item.startswith("ota_loop") for item in missing)


def test_folder_without_outputs_fails(tmp_path):
    assert crossings.main(tmp_path) == 1


def test_complete_crossings_pass(tmp_path):
    for crossing in crossings.CROSSINGS:
        lines = [f"{bench} {crossing} temp=-40.0: " + ", ".join(f"{name}=1.5" for name in names)
                 for _, bench, names in crossings.BLOCKS]
        (tmp_path / f"{crossing}.txt").write_text("\n".join(lines) + "\n")
    assert crossings.main(tmp_path) == 0
