"""The dcc bench: the clock path of rx_lane from en, with the data path at rest.

The bench clock drives qgen, both interpolators (data code 0, edge code 32) and both dcc, with every clock load
of the lane; the figures are the duty error of clk and clkb over the last 10 ns and the time from en until every
later period stays within the limit, and the same of eclk and eclkb.

Two runs of the one deck make a start: the ramp from zero up to just before en, and the run from en, which takes
every node's voltage at the end of the ramp as its initial condition.
"""

import re

import numpy as np

from abateslicer import measure, ngspice, pi_sweep, stimulus
from abateslicer.stimulus import CLOCK_COMMON_MODE, clock, mirror, pwl

WAVEFORMS = "dcc.txt"
STATE = "state.raw"
CLOCKS = {"": ("v(xlane.clk)", "v(xlane.clkb)"), "edge_": ("v(xlane.eclk)", "v(xlane.eclkb)")}
COLUMNS = ["time", *CLOCKS[""], *CLOCKS["edge_"], "v(en)"]
SAVED = ["xlane.clk", "xlane.clkb", "xlane.eclk", "xlane.eclkb", "en", "xlane.xqgen.vc", "xlane.xdcc.vc",
         "xlane.xdcce.vc"]
LIMIT = 0.02
STOPPED = 0.5
LONG_PERIOD = 1.5

# vdd and iref ramp from zero with no operating point, and en rises once the bias cell has settled
RAMP = 2e-9
EN_TIME = RAMP + 38e-9
# the ramp runs to 1 ns before en, where the bench clock is low at every duty from 45 to 55%; with en low nothing
# in it needs the sweep's step: at a 100 ps largest step qgen's and both dcc's controls at 40 ns were within
# 0.2 mV of a run at 15 ps (tt, 45%), at a third of its cpu
HANDOFF = EN_TIME - 1e-9
RAMP_STEP = 100e-12
# the ramp keeps only its last points, from which the run from en takes its initial condition
KEPT = 20e-12
# the loop must settle within 40 ns of en, and the 10 ns after that give the settled duty error: over the 49 runs
# of .ci/run on b2e5e42, the 10 ns from 40 ns after en read within 0.03 points of the 20 ns from there, and
# every settling the same
WINDOW = 10e-9
STOP = EN_TIME + 40e-9 + WINDOW

# data code 0 and the edge code half a UI above it, as the lane pairs them; the data path's codes at zero
CODES = {"ctle": 0, "tap1": 0, "tap2": 0, "thr": 0, "pi_data": 0, "pi_edge": 32,
         "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0, "trim_xe": 0, "trim_xo": 0}


def ramp_stimulus(vdd, duty):
    """Supply and reference current ramped from zero, the bench clock, en and rstb low, the codes ramped with the
    supply, and the transient up to the handoff."""
    lines = [
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"iref vdd iref pwl(0 0 {RAMP:g} 50u)",
        *pi_sweep.clock_sources(vdd, duty, HANDOFF, EN_TIME),
        f"vrstb rstb 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd:g})",
        "vcal cal 0 0",
        stimulus.code_sources(CODES, vdd, supply="vdd").rstrip(),
        f".tran 5p {HANDOFF:g} {HANDOFF - KEPT:g} {RAMP_STEP:g} uic",
    ]
    return "\n".join(lines) + "\n"


def shifted(points, start):
    """PWL points from start on, with the time counted from start."""
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    later = times > start
    return [(0.0, float(np.interp(start, times, values)))] + [
        (float(t - start), float(v)) for t, v in zip(times[later], values[later])]


def continued_stimulus(vdd, duty, state):
    """The sources from the handoff on, with time counted from it, every node of state as its initial condition,
    and the transient from en at the sweep's step."""
    ck = shifted(clock(pi_sweep.CLOCK_START, STOP, duty), HANDOFF)
    en = EN_TIME - HANDOFF
    lines = [
        f"vdd vdd 0 {vdd:g}",
        "iref vdd iref 50u",
        pwl("vckp", "ckpe", ck).rstrip(),
        pwl("vckn", "ckne", mirror(ck, CLOCK_COMMON_MODE)).rstrip(),
        f"ven en 0 pwl(0 0 {en:g} 0 {en + 50e-12:g} {vdd:g})",
        f"vrstb rstb 0 pwl(0 0 {en:g} 0 {en + 50e-12:g} {vdd:g})",
        "vcal cal 0 0",
        stimulus.code_sources(CODES, vdd, supply="vdd").rstrip(),
        *(f".ic v({node})={volts:.9g}" for node, volts in state.items()),
        ".save " + " ".join(SAVED),
        f".tran 5p {STOP - HANDOFF:g} 0 {pi_sweep.MAX_STEP:g}",
    ]
    return "\n".join(lines) + "\n"


def node_voltages(path):
    """Every circuit node's voltage at the last point of an ascii raw file; device-internal nodes (named with
    '#') are left to the operating point."""
    if not path.is_file():
        raise ngspice.SimulationError(f"no state {path}")
    text = path.read_text()
    header = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE | re.DOTALL)
    if header is None or "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise ngspice.SimulationError(f"{path} is no ascii raw file")
    count, points = int(header.group(1)), int(header.group(2))
    variables = [line.split() for line in text.split("\nVariables:\n")[1].split("\nValues:\n")[0].splitlines()]
    words = text.split("\nValues:\n")[1].split()
    if points < 1 or len(variables) != count or len(words) != points * (count + 1):
        raise ngspice.SimulationError(f"{path}: {count} variables and {points} points do not fit its values")
    last = words[-count:]
    state = {}
    for (_, name, kind, *_), value in zip(variables, last):
        if kind == "voltage" and "#" not in name:
            state[name.removeprefix("v(").removesuffix(")")] = float(value)
    if not state:
        raise ngspice.SimulationError(f"{path} holds no node voltage")
    return state


def cycle_errors(t, clk, clkb, level):
    """Duty error of each clk period at the rise that ends it, with missing edges and a stopped clock as 0.5."""
    rises = measure.crossings(t, clk, level, "rise")
    if rises.size < 2:
        return np.array([t[0], t[-1]]), np.array([STOPPED, STOPPED])
    ends, errors = measure.cycle_spacing_errors(t, clk, clkb, level)
    period = np.median(np.diff(rises))
    errors = np.where(np.diff(rises) > LONG_PERIOD * period, STOPPED, errors)

    # one entry a period after the clock stops
    if t[-1] - rises[-1] > LONG_PERIOD * period:
        tail = rises[-1] + period * np.arange(1, int((t[-1] - rises[-1]) // period) + 1)
        ends = np.concatenate((ends, tail))
        errors = np.concatenate((errors, np.full(tail.size, STOPPED)))
    return ends, errors


def figures(t, clk, clkb, en, vdd):
    """Duty error (%) over the last WINDOW and settling from en (ns) of one clock pair."""
    level = vdd / 2
    enabled = measure.crossings(t, en, level, "rise")
    if enabled.size != 1:
        raise measure.MeasureError(f"en rises {enabled.size} times, not once")
    en_time = enabled[0]
    ends, errors = cycle_errors(t, clk, clkb, level)

    last = errors[ends > t[-1] - WINDOW]
    duty = float(np.mean(last)) if last.size else STOPPED

    run_after_en = t[-1] - en_time
    if errors[-1] > LIMIT or ends[-1] <= en_time:
        settling = run_after_en
    else:
        if ends[0] > en_time:
            ends = np.concatenate(([en_time], ends))
            errors = np.concatenate(([STOPPED], errors))
        settling = measure.settling_time(ends, errors, 0.0, LIMIT, en_time)
    return {"duty_error_pct": 100 * duty, "settling_ns": 1e9 * settling}


def read(folder, vdd):
    """Figures of both clock pairs from a run's folder: clk and clkb bare, eclk and eclkb with edge_."""
    table = ngspice.read_table(folder / WAVEFORMS, COLUMNS)
    found = {}
    for prefix, (clk, clkb) in CLOCKS.items():
        for name, value in figures(table["time"], table[clk], table[clkb], table["v(en)"], vdd).items():
            found[prefix + name] = value
    return found


def bench(context, printed):
    with context.stages.stage("supply ramp deck"):
        ramp, _ = context.simulate("dcc", "ramp", ramp_stimulus(context.vdd, context.duty))
    state = node_voltages(ramp / STATE)
    with context.stages.stage("clock path deck from en"):
        folder, _ = context.simulate("dcc", "dcc", continued_stimulus(context.vdd, context.duty, state))
    for name, value in read(folder, context.vdd).items():
        printed[name] = value
