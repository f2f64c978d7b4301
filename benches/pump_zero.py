#!/usr/bin/env python3
"""Emetra pump zero crossing, read from a pump_zero or pump_zero_trims run."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from emetra import measure, spice_log, transfer  # noqa: E402

SETTLE_CYCLES = 6
# Trim that calibration picks at each corner (the CI loop runs), which pump_zero.sp chooses from the supply
CALIBRATION_TRIM = {"tt": 4, "ss_cold": 1, "ff_hot": 7}


def expected_trims(trims_argument):
    if trims_argument:
        return sorted(int(trim) for trim in trims_argument.split(","))
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CALIBRATION_TRIM:
        raise measure.MeasureError(f"no calibration trim is known for corner {corner!r}")
    return [CALIBRATION_TRIM[corner]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trims", help="trims the deck must have run, comma separated; "
                                        "without it, the calibration trim of SIGNOFF_CORNER")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = spice_log.read_log(folder / "run.log")

    # Refuse a run of other trims than expected, or from a failed operating point
    wanted = expected_trims(arguments.trims)
    schedule = transfer.read_schedule(text)
    if sorted(schedule) != wanted:
        raise measure.MeasureError(f"the deck ran trims {sorted(schedule)}, not {wanted}")
    method = spice_log.operating_point(text, transients=len(wanted))
    print(f"pump_zero: operating points by {method}", file=sys.stderr)

    # Read each trim's crossing from the cycles after the settling ones, the last closing at the end of its run
    zeros = {}
    for trim, nominal in sorted(schedule.items()):
        time, vectors = measure.read_table(folder / f"zero_{trim}.dat", ["a_d", "b_d", "vint"])
        leads, changes = transfer.cycle_transfer(time, vectors["a_d"], vectors["b_d"], vectors["vint"],
                                                 vdd / 2, nominal, SETTLE_CYCLES, end_s=time[-1])
        zero, extrapolated = transfer.zero_crossing(leads, changes)
        for lead, change in zip(leads, changes):
            print(f"pump_zero: trim {trim} lead {lead:+7.2f} ps change {change:+8.3f} mV", file=sys.stderr)
        how = "extrapolated beyond the leads taken" if extrapolated else "between two leads taken"
        print(f"pump_zero: trim {trim}, zero at {zero:+.3f} ps, {how}", file=sys.stderr)
        zeros[trim] = zero

    # Print the one trim's crossing, or each trim's and the worst
    if len(zeros) == 1:
        (zero,) = zeros.values()
        print(f"zero_crossing_ps = {zero:.3f}")
        print(f"zero_offset_ps = {abs(zero):.3f}")
    else:
        for trim, zero in zeros.items():
            print(f"zero_crossing_trim{trim}_ps = {zero:.3f}")
        print(f"zero_offset_worst_ps = {max(abs(zero) for zero in zeros.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice_log.LogError, KeyError, ValueError, OSError) as error:
        print(f"pump_zero failed: {error}", file=sys.stderr)
        sys.exit(1)
