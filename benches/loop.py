#!/usr/bin/env python3
"""Emetra loop bench: ring periods, calibration, then the loop on transistors."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from emetra import measure, spice_log  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PERIOD_NS = 20.0
CLOCK_DELAY_NS = 5.0
STEP_PS = 10
MAX_STEP_PS = 500

# Tighten the ring's step control: at default tolerances the ring pulse died after two laps
RING_OPTIONS = ".options klu reltol=1e-4 trtol=1"

# Step control of the loop transient, by the name in EMETRA_LOOP_STEP
# ngspice holds trtol at 1 in a deck with XSPICE devices. On the drawn line the reading scatters over
# a few codes with the setting. CI's trapezoidal reltol 1e-3 read within a code of the tight settings'
# spread, where reltol 2e-3 read two to six codes outside it on six of eight runs; make loop-converged runs
# the tight setting outside CI (design notes, Loop step control on the drawn line).
LOOP_STEP = {
    "ci": ".options klu",
    "converged": ".options klu method=gear reltol=5e-4",
}
JUDGED_CYCLES = 128
RING_CYCLES = 3

# Mapping delay from q to en at each corner, the budget of the logic path
MAP_DELAY_PS = {"tt": 1500, "ss": 3000, "ff": 1000}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

RTL = ["rtl/emetra_map.sv", "rtl/emetra_handover.sv"]

# Vectors of the loop transient besides the comparators, and their names in loop.dat
LOOP_VECTORS = ["i(vdd)", "v(ready)", "v(ring_en)", "v(ring_div)", "v(xcore.up)", "v(xcore.dn)",
                "v(xcore.a_d)", "v(xcore.b_d)", "v(xcore.vint)"]
LOOP_COLUMNS = ["i_vdd", "ready", "ring_en", "ring_div", "up", "dn", "a_d", "b_d", "vint"]

# Sample V_int this long before A_d falls, ahead of the comparators' kickback
VINT_LEAD_S = 50e-12


class BenchError(Exception):
    """A step of the bench that failed, so no figure may be printed."""


def progress(text):
    print(f"loop: {text}", flush=True)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log_path, cwd, transient=False):
    """Run a tool, keep its output in a log, and fail on a non-zero exit.

    With transient set, the log must also show that ngspice solved the
    operating point the transient starts from. Returns the log's text and
    the tool's CPU seconds.
    """
    start = child_cpu_seconds()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    seconds = child_cpu_seconds() - start
    text = spice_log.read_log(log_path)

    # Name a failed operating point before the exit code, which ngspice may also set
    if transient:
        try:
            method = spice_log.operating_point(text)
        except spice_log.LogError as error:
            raise BenchError(f"operating point of {log_path}: {error}") from error
        progress(f"{log_path}: operating point by {method}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log_path}")
    for line in text.splitlines():
        # The Icarus shim reports logic running a few ps ahead of a rejected analog step, and goes on
        if "time reversal" in line and "Icarus Shim" in line:
            continue
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise BenchError(f"{command[0]} reported: {line.strip()} (see {log_path})")
    return text, seconds


def supply_lines(vdd):
    return f"""* Supplies: core, logic buffers, clock tree leaves
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vck vck 0 {vdd}
"""


def clock_lines(name, delay_ns, vdd):
    """A 50 MHz leaf through a source resistance and a kit clock buffer."""
    return f"""* Drive {name} from a clock-tree leaf
v{name} {name}_src 0 pulse(0 {vdd} {delay_ns:.4f}n 100p 100p {PERIOD_NS / 2 - 0.1:.4f}n {PERIOD_NS}n)
r{name} {name}_src {name}_in 100
x{name}buf {name}_in 0 0 vck vck {name} sky130_fd_sc_hd__clkbuf_4
"""


def logic_source(name, times_ns, levels, vdd):
    """A logic signal with 50 ps edges through a kit buffer."""
    points = ["0", f"{vdd if levels[0] else 0}"]
    level = levels[0]
    for time, new in zip(times_ns, levels[1:]):
        if new == level:
            continue
        points += [f"{time:.4f}n", f"{vdd if level else 0}",
                   f"{time + 0.05:.4f}n", f"{vdd if new else 0}"]
        level = new
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"x{name}buf {name}_src 0 0 vdl vdl {name} sky130_fd_sc_hd__buf_1\n")


def ring_windows(process):
    """Stop, set and restart times of the 15 ring settings, in ns.

    The ring stops 0.3 ns after a falling edge of clk_a, the enables change
    once the line has flushed, and the ring restarts 8.5 ns after the same
    falling edge, inside the low phase with no rising edge in the line, as
    the calibration's restart does. The slow corner gets two cycles a
    setting so that enough ring periods follow the restart.
    """
    cycles = 2 if process == "ss" else 1
    windows = []
    for window in range(15):
        fall = CLOCK_DELAY_NS + PERIOD_NS / 2 + window * cycles * PERIOD_NS
        windows.append({
            "stop": fall + 0.3,
            "enables": fall + 6.0,
            "start": fall + 8.5,
            "measure_from": fall + 9.5,
            "measure_to": fall + cycles * PERIOD_NS + 0.3,
            "state": (1 << window) if window < 14 else 0,
        })
    return windows


def ring_deck(env):
    """One transient of the line in ring mode, stopped and restarted for each setting."""
    vdd = env["vdd"]
    windows = ring_windows(env["process"])
    ring_times = [time for window in windows for time in (window["stop"], window["start"])]
    ring_levels = [0] + [level for _ in windows for level in (0, 1)]
    enable_times = [window["enables"] for window in windows]
    enable_states = [0] + [window["state"] for window in windows]
    stop = windows[-1]["measure_to"] + 1.0

    lines = [
        "Emetra ring periods, 15 settings",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STANDARD_CELLS}",
        f".include {ROOT / 'cells/emetra_core.sp'}",
        supply_lines(vdd),
        clock_lines("clk_a", CLOCK_DELAY_NS, vdd),
        "* Stop, set and restart the ring",
        logic_source("ring_en", ring_times, ring_levels, vdd),
    ]
    for cell in range(14):
        levels = [(state >> cell) & 1 for state in enable_states]
        lines.append(logic_source(f"en{cell}", enable_times, levels, vdd))
    enables = " ".join(f"en{cell}" for cell in range(14))
    lines += [
        "* Line in ring mode with the loads it has in the core",
        f"xline clk_a ring_in ring_en {enables} a_d vdd 0 delay_line",
        "xreturn a_d ring_in ring_en vdd 0 ring_return",
        "xdivider a_d ring_div vdd 0 tspc_div4",
        "xpfd a_d 0 vdd up up_b dn dn_b vdd 0 pfd",
        "xstrobe a_d strobe vdd 0 emetra_strobe",
        "cstrobe strobe 0 40f",
        "* Keep only what is measured",
        ".save v(a_d) v(ring_div)",
        RING_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:.1f}n 0 {MAX_STEP_PS}p",
        "rusage all",
        "wrdata ring.dat v(a_d) v(ring_div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


def measure_ring(env):
    deck, windows = ring_deck(env)
    Path("ring.sp").write_text(deck)
    progress("running the ring transient through 15 settings")
    _, seconds = run(["ngspice", "-b", "ring.sp"], "ring.log", os.getcwd(), transient=True)
    time, vectors = measure.read_table("ring.dat", ["a_d", "ring_div"])
    level = env["vdd"] / 2
    periods = [measure.ring_period(time, vectors["a_d"], level,
                                   window["measure_from"] * 1e-9, window["measure_to"] * 1e-9)
               for window in windows]
    return [period * 1e12 for period in periods], seconds


def calibrate(periods_ps):
    """Run the calibration RTL in Icarus on the measured ring periods."""
    Path("periods.txt").write_text("".join(f"{period:.4f}\n" for period in periods_ps))
    sources = [str(ROOT / name) for name in RTL + ["rtl/emetra_cal.sv", "tb/cal_ring_tb.sv"]]
    progress("calibrating in Icarus on the ring periods")
    _, build_seconds = run(["iverilog", "-g2012", "-o", "cal.vvp", "-s", "cal_ring_tb"] + sources,
                           "cal_build.log", os.getcwd())
    text, run_seconds = run(["vvp", "-n", "cal.vvp", "+periods=periods.txt"], "cal.log", os.getcwd())
    slots, scale, trim = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "slot":
            slots[int(words[1])] = int(words[2])
        elif len(words) == 2 and words[0] == "full_scale":
            scale = int(words[1]) / 10.0
        elif len(words) == 2 and words[0] == "trim":
            trim = int(words[1])
    if sorted(slots) != list(range(14)) or scale is None or trim is None:
        raise BenchError("the calibration gave no mapping (see cal.log)")
    if sorted(slots.values()) != sorted(list(range(7)) * 2):
        raise BenchError(f"the mapping is not seven pairs: {slots}")
    if not 0 < scale < 6553.5:
        raise BenchError(f"the calibration gave a full scale of {scale} ps")
    return slots, scale, trim, build_seconds + run_seconds


def loop_deck(env, skew_ps, stop_ns, step):
    vdd = env["vdd"]
    inputs = "dclk " + " ".join(f"dq{bit}" for bit in range(6, -1, -1))
    outputs = ["ready", "int_reset", "hold", "ring_en", "trim2", "trim1", "trim0"] + \
        [f"en{cell}" for cell in range(13, -1, -1)]
    digital = " ".join(f"d_{name}" for name in outputs)
    analog = " ".join(f"{name}_src" for name in outputs)
    buffers = "".join(f"x{name}buf {name}_src 0 0 vdl vdl {name} sky130_fd_sc_hd__buf_1\n"
                      for name in outputs)
    enables = " ".join(f"en{cell}" for cell in range(14))
    comparators = " ".join(f"q{bit}" for bit in range(7))
    lines = [
        "Emetra loop on transistors",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STANDARD_CELLS}",
        f".include {ROOT / 'cells/integrator.sp'}",
        f".include {ROOT / 'cells/emetra_core.sp'}",
        supply_lines(vdd),
        clock_lines("clk_a", CLOCK_DELAY_NS, vdd),
        clock_lines("clk_b", CLOCK_DELAY_NS + skew_ps * 1e-3, vdd),
        "* Bring clk_a and the comparators into the logic",
        f"alogic_in [clk_a q6 q5 q4 q3 q2 q1 q0] [{inputs}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "* Run the handover and the mapping",
        f"alogic [{inputs}] [{digital}] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=1e-12',
        f"alogic_out [{digital}] [{analog}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p",
        buffers,
        "* Core",
        f"xcore clk_a clk_b ring_en hold int_reset {enables} trim0 trim1 trim2 {comparators} ring_div vdd 0 emetra_core",
        "* Keep only what is measured: every vector of a whole run does not fit eight runs in memory",
        f".save {' '.join(LOOP_VECTORS)} " + " ".join(f"v(q{bit})" for bit in range(7)),
        LOOP_STEP[step],
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop_ns:.1f}n 0 {MAX_STEP_PS}p",
        "rusage all",
        f"wrdata loop.dat {' '.join(LOOP_VECTORS)}",
        "linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)",
        "wrdata codes.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_loop(env, skew_ps, slots, trim, judged_cycles, step):
    slot_word = sum(slot << (3 * cell) for cell, slot in slots.items())
    delay = MAP_DELAY_PS[env["process"]]
    sources = [str(ROOT / name) for name in RTL + ["tb/emetra_loop_cosim.sv"]]
    build = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", "emetra_loop_cosim",
             f"-Pemetra_loop_cosim.SLOTS={slot_word}", f"-Pemetra_loop_cosim.TRIM={trim}",
             f"-Pemetra_loop_cosim.RING_CYCLES={RING_CYCLES}",
             f"-Pemetra_loop_cosim.MAP_DELAY_PS={delay}"] + sources
    _, build_seconds = run(build, "logic_build.log", os.getcwd())

    # Ready rises about ten cycles in; judge 128 cycles after it
    stop_ns = CLOCK_DELAY_NS + (RING_CYCLES + 10 + judged_cycles) * PERIOD_NS + 1.0
    Path("loop.sp").write_text(loop_deck(env, skew_ps, stop_ns, step))
    progress(f"running the loop at {skew_ps:+.0f} ps for {stop_ns:.0f} ns, step control {step} "
             f"({LOOP_STEP[step]})")
    _, loop_seconds = run(["ngspice", "-b", "loop.sp"], "loop.log", os.getcwd(), transient=True)

    level = env["vdd"] / 2
    time, vectors = measure.read_table("loop.dat", LOOP_COLUMNS)
    ready_edges = measure.crossings(time, vectors["ready"], level, "rise")
    if len(ready_edges) != 1:
        raise BenchError(f"ready rose {len(ready_edges)} times")
    ready_at = ready_edges[0]
    edges = CLOCK_DELAY_NS * 1e-9 + PERIOD_NS * 1e-9 * np.arange(0, RING_CYCLES + 20 + judged_cycles)
    judged = edges[edges > ready_at][:judged_cycles]
    if len(judged) < judged_cycles or judged[-1] > time[-1]:
        raise BenchError(f"the transient ends before {judged_cycles} judged cycles")

    code_time, code_vectors = measure.read_table("codes.dat", [f"q{bit}" for bit in range(7)])
    outputs = [code_vectors[f"q{bit}"] for bit in range(7)]
    codes = measure.sample_codes(code_time, outputs, level, judged - 0.5e-9)

    # Judge the core's own supply, because the buffers and clock leaves stand in for the SoC
    power = measure.mean_power(time, vectors["i_vdd"], env["vdd"], ready_at, judged[-1])

    # Check ring mode ran with the pump held before the handover
    ring_on = vectors["ring_en"] > level
    ring_start = measure.crossings(time, vectors["ring_en"], level, "rise")
    ring_stop = measure.crossings(time, vectors["ring_en"], level, "fall")
    if len(ring_start) != 1 or len(ring_stop) != 1:
        raise BenchError("ring_en did not rise and fall exactly once")
    divided = measure.crossings(time, vectors["ring_div"], level, "both")
    ring_edges = int(np.sum((divided > ring_start[0]) & (divided < ring_stop[0])))
    pumping = ((vectors["up"] > level) | (vectors["dn"] > level)) & ring_on
    pump_ns = float(np.sum(np.diff(time)[pumping[:-1]])) * 1e9

    write_cycle_table(time, vectors, code_time, outputs, level, edges, ring_stop[0], judged)
    return codes, power, ring_edges, pump_ns, build_seconds, loop_seconds


def write_cycle_table(time, vectors, code_time, outputs, level, edges, ring_stop, judged):
    """Write one row a cycle from the end of ring mode into cycles.txt.

    The table runs to the cycle after the last judged code, whose lead that
    code set.
    """
    period = PERIOD_NS * 1e-9
    starts = edges[(edges > ring_stop) & (edges <= judged[-1])]
    if starts[-1] + period > time[-1]:
        raise BenchError("the transient ends before the cycle after the last judged code")
    leads = measure.pfd_leads(time, vectors["a_d"], vectors["b_d"], level, starts, starts + period)

    # Take V_int just before the strobe, which is A_d falling after its rising edge
    vint = measure.values_before_falls(time, vectors["a_d"], vectors["vint"], level,
                                       starts, starts + period, VINT_LEAD_S)

    # The code of a cycle is its strobe's decision, which the next clock edge registers
    codes = measure.sample_codes(code_time, outputs, level, starts + period - 0.5e-9)

    # Flag the cycles whose decisions the judged clock edges register
    first = int(round((starts[0] - CLOCK_DELAY_NS * 1e-9) / period))
    judged_from = int(round((judged[0] - CLOCK_DELAY_NS * 1e-9) / period)) - 1
    with open("cycles.txt", "w") as table:
        table.write(f"# cycle k starts at the clock edge {CLOCK_DELAY_NS:g} ns + k x {PERIOD_NS:g} ns\n"
                    "# lead_ps: t_B_d - t_A_d of the rising edges at vdd/2\n"
                    f"# vint_v: V_int {VINT_LEAD_S * 1e12:g} ps before A_d falls\n"
                    "# code: the decision of that strobe, registered at the next clock edge\n"
                    "# judged: 1 where the code is one of the judged codes\n"
                    + " ".join(measure.CYCLE_COLUMNS) + "\n")
        for index, (lead, volts, code) in enumerate(zip(leads, vint, codes)):
            cycle = first + index
            flag = int(judged_from <= cycle < judged_from + len(judged))
            table.write(f"{cycle} {lead * 1e12:.3f} {volts:.5f} {code} {flag}\n")
    progress(f"wrote cycles.txt, cycles {first} to {first + len(starts) - 1}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skew-ps", type=float, required=True)
    parser.add_argument("--judged-cycles", type=int, default=JUDGED_CYCLES,
                        help="cycles to judge (128 for the specification's figure)")
    args = parser.parse_args()

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_PROCESS") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "process": os.environ["SIGNOFF_PROCESS"],
    }
    step = os.environ.get("EMETRA_LOOP_STEP", "ci")
    if step not in LOOP_STEP:
        raise BenchError(f"unknown loop step control {step!r}, expected one of {', '.join(LOOP_STEP)}")
    if env["process"] not in MAP_DELAY_PS:
        raise BenchError(f"no mapping delay for process {env['process']}")
    os.chdir(os.environ["SIGNOFF_DIR"])
    Path(".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    periods, ring_seconds = measure_ring(env)
    for index, period in enumerate(periods):
        progress(f"ring period {index} is {period:.3f} ps")
    progress(f"ring step took {ring_seconds:.1f} CPU s")

    slots, scale, trim, calibration_seconds = calibrate(periods)
    progress(f"full scale {scale:.1f} ps, trim {trim}, slots {[slots[cell] for cell in range(14)]}")
    progress(f"calibration step took {calibration_seconds:.1f} CPU s")

    codes, power, ring_edges, pump_ns, build_seconds, loop_seconds = run_loop(
        env, args.skew_ps, slots, trim, args.judged_cycles, step)
    progress(f"loop step took {build_seconds + loop_seconds:.1f} CPU s "
             f"({build_seconds:.1f} to build the logic, {loop_seconds:.1f} in the transient)")
    skew = measure.skew_from_codes(codes, scale)

    # Split the error into the lines' term and the phase detector and pump's, from the cycle table
    table = measure.read_cycle_table("cycles.txt")
    signed_error, line_offset, mean_lead = measure.offset_split(table, args.skew_ps, scale)
    if abs(signed_error - (skew - args.skew_ps)) > 1e-6:
        raise BenchError(f"the cycle table reads {signed_error + args.skew_ps:.3f} ps, the codes {skew:.3f} ps")

    print(f"skew_ps = {skew:.3f}")
    print(f"skew_error_ps = {abs(skew - args.skew_ps):.3f}")
    print(f"signed_error_ps = {signed_error:.3f}")
    print(f"line_offset_ps = {line_offset:.3f}")
    print(f"mean_lead_ps = {mean_lead:.3f}")
    print(f"mean_code = {codes.mean():.5f}")
    print(f"full_scale_ps = {scale:.1f}")
    print(f"range_ps = {scale / 2:.2f}")
    print(f"quantization_ps = {scale / 7 / JUDGED_CYCLES:.4f}")
    print(f"trim = {trim}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"ring_mode_edges = {ring_edges}")
    print(f"ring_mode_pump_ns = {pump_ns:.4f}")
    print(f"cpu_minutes = {child_cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, spice_log.LogError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
