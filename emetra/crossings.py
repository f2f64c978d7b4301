"""Emetra crossings table."""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CROSSINGS = ["ss_cold", "ff_hot_low_supply", "ss_cold_low_passives", "ff_hot_high_passives"]

# Figures each bench must print, by block
BLOCKS = [
    ("delay_line", "line_add", ["inc_rise_ps", "inc_fall_ps", "d_none_ns", "r1_dev_ps", "r1_code5_dev_ps",
                                "r2_ring_dev_ps"]),
    ("ring_return, tspc_div4", "ring_div", ["freq_mhz", "ring_period_ratio"]),
    ("pfd", "pfd_reset", ["reset_pulse_min_ps", "reset_pulse_max_ps", "hold_pulses"]),
    ("charge_pump", "pump_match", ["mismatch_pct", "margin_mv"]),
    ("charge_pump", "pump_zero_trims", ["zero_crossing_trim1_ps", "zero_crossing_trim4_ps",
                                        "zero_crossing_trim7_ps", "zero_offset_worst_ps"]),
    ("pump_follower", "pump_follower", ["follower_phase_margin_deg", "follower_offset_mv"]),
    ("ota", "ota_loop", ["dc_gain_db", "phase_margin_deg", "reset_phase_margin_deg"]),
    ("bias", "bias_startup", ["settle_us"]),
    ("bias", "bias_loop", ["match_phase_margin_deg"]),
    ("quantizer", "quant_decide", ["decide_ns", "wrong_decisions"]),
]

RESULT = re.compile(r"^(\w+) (\w+)(?: temp=\S+)?: (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*?) at \w+")


def read_output(text):
    """Figures and row verdicts that one signoff sim run printed.

    Returns a dict of bench to its figures (None for a run that printed an
    error in place of figures) and a dict of row to (verdict, value).
    """
    figures = {}
    rows = {}
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = (row.group(2), row.group(3))
            continue
        result = RESULT.match(line)
        if not result:
            continue
        bench, values = result.group(1), {}
        for part in result.group(3).split(", "):
            pair = PAIR.match(part.strip())
            if not pair:
                values = None
                break
            try:
                values[pair.group(1)] = float(pair.group(2))
            except ValueError:
                values = None
                break
        figures[bench] = values
    return figures, rows


def read_rows(paths):
    """Each row's bench figure, and whether the row is held at tt alone."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("corners") == ["tt"])
    return rows


def missing_figures(figures):
    """Benches of one crossing that did not print every figure they should."""
    missing = []
    for _, bench, names in BLOCKS:
        values = figures.get(bench)
        if values is None:
            missing.append(f"{bench}: no figures")
            continue
        absent = [name for name in names if name not in values or math.isnan(values[name])]
        if absent:
            missing.append(f"{bench}: no {', '.join(absent)}")
    return missing


def table_lines(results, rows):
    """One line per block, bench and crossing, with its figures and the verdicts that signoff printed."""
    lines = []
    for block, bench, names in BLOCKS:
        for crossing in CROSSINGS:
            figures, verdicts = results[crossing]
            values = figures.get(bench) or {}
            shown = ", ".join(f"{name} {values[name]:g}" for name in names if name in values)
            judged = []
            for row, (verdict, _) in sorted(verdicts.items()):
                figure, typical_only = rows.get(row, ("", False))
                if figure.split(".")[0] != bench:
                    continue
                judged.append(f"{row} tt only" if typical_only else f"{row} {verdict}")
            lines.append(f"{block} | {bench} | {crossing} | {shown or 'no figures'} | {'; '.join(judged)}")
    return lines


def main(folder):
    folder = Path(folder)
    rows = read_rows([ROOT / "signoff" / "emetra.toml", ROOT / "signoff" / "emetra.limits.toml"])

    # Read each crossing's output
    results = {}
    failures = []
    for crossing in CROSSINGS:
        path = folder / f"{crossing}.txt"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            failures.append(f"{crossing}: can't read {path}: {error}")
            results[crossing] = ({}, {})
            continue
        results[crossing] = read_output(text)
        failures.extend(f"{crossing}: {item}" for item in missing_figures(results[crossing][0]))

    # Print the table, then any run without its figures
    for line in table_lines(results, rows):
        print(line)
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
