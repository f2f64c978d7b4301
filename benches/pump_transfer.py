#!/usr/bin/env python3
"""Emetra pump transfer figures, read from the pump_transfer deck's run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from emetra import measure, spice_log, transfer  # noqa: E402

SETTLE_CYCLES = 6
# The calibration picks the trim at each corner (1 at ss_cold, 4 at tt, 7 at ff_hot in the CI runs), so the
# transfer is judged at the two ends and the middle
TRIMS = [1, 4, 7]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = spice_log.read_log(folder / "run.log")

    # Refuse a sweep that missed a trim or started from a failed operating point
    schedule = transfer.read_schedule(text)
    if sorted(schedule) != TRIMS:
        raise measure.MeasureError(f"the deck swept trims {sorted(schedule)}, not {TRIMS}")
    method = spice_log.operating_point(text, transients=len(TRIMS))
    print(f"pump_transfer: operating points by {method}", file=sys.stderr)

    # Measure each trim's sweep
    worst = {"zero_offset_ps": 0.0, "slope_mismatch_pct": 0.0}
    wrong = 0
    for trim, nominal in sorted(schedule.items()):
        time, vectors = measure.read_table(folder / f"transfer_{trim}.dat", ["a_d", "b_d", "vint"])
        leads, changes = transfer.cycle_transfer(time, vectors["a_d"], vectors["b_d"], vectors["vint"],
                                                 vdd / 2, nominal, SETTLE_CYCLES)
        figures = transfer.transfer_figures(leads, changes)
        print(f"pump_transfer: trim {trim}, zero at {figures['zero_crossing_ps']:+.2f} ps, "
              f"slopes {figures['slope_a_mv_per_ps']:.4f} and {figures['slope_b_mv_per_ps']:.4f} mV/ps, "
              f"{figures['wrong_steps']} wrong-way steps", file=sys.stderr)
        for lead, change in zip(leads, changes):
            print(f"pump_transfer: trim {trim} lead {lead:+8.2f} ps change {change:+9.3f} mV", file=sys.stderr)
        worst["zero_offset_ps"] = max(worst["zero_offset_ps"], abs(figures["zero_crossing_ps"]))
        worst["slope_mismatch_pct"] = max(worst["slope_mismatch_pct"], figures["slope_mismatch_pct"])
        wrong += figures["wrong_steps"]
        print(f"zero_crossing_trim{trim}_ps = {figures['zero_crossing_ps']:.3f}")

    print(f"zero_offset_ps = {worst['zero_offset_ps']:.3f}")
    print(f"slope_mismatch_pct = {worst['slope_mismatch_pct']:.3f}")
    print(f"wrong_steps = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice_log.LogError, KeyError, OSError) as error:
        print(f"pump_transfer failed: {error}", file=sys.stderr)
        sys.exit(1)
