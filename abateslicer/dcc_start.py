"""The dcc bench: the clock path of rx_lane from en, with the data path at rest.

The bench clock drives qgen, both interpolators (data code 0, edge code 32) and both dcc, with every clock load
of the lane; the figures are the duty error of clk and clkb over the last 20 ns and the time from en until every
later period stays within the limit, and the same of eclk and eclkb.
"""

import numpy as np

from abateslicer import measure, ngspice, pi_sweep, stimulus

WAVEFORMS = "dcc.txt"
CLOCKS = {"": ("v(xlane.clk)", "v(xlane.clkb)"), "edge_": ("v(xlane.eclk)", "v(xlane.eclkb)")}
COLUMNS = ["time", *CLOCKS[""], *CLOCKS["edge_"], "v(en)"]
WINDOW = 20e-9
LIMIT = 0.02
STOPPED = 0.5
LONG_PERIOD = 1.5

# vdd and iref ramp from zero with no operating point, and en rises once the bias cell has settled
RAMP = 2e-9
EN_TIME = RAMP + 38e-9
# the loop must settle within 40 ns of en, and the 20 ns after that give the settled duty error
STOP = EN_TIME + 40e-9 + WINDOW

# data code 0 and the edge code half a UI above it, as the lane pairs them; the data path's codes at zero
CODES = {"ctle": 0, "tap1": 0, "tap2": 0, "thr": 0, "pi_data": 0, "pi_edge": 32,
         "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0, "trim_xe": 0, "trim_xo": 0}


def deck_stimulus(vdd, duty):
    """Supply and reference current ramped from zero, the bench clock, en and rstb once the bias cell has settled,
    the codes ramped with the supply, and the transient."""
    lines = [
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"iref vdd iref pwl(0 0 {RAMP:g} 50u)",
        *pi_sweep.clock_sources(vdd, duty, STOP, EN_TIME),
        f"vrstb rstb 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd:g})",
        "vcal cal 0 0",
        stimulus.code_sources(CODES, vdd, supply="vdd").rstrip(),
        f".tran 5p {STOP:g} 0 {pi_sweep.MAX_STEP:g} uic",
    ]
    return "\n".join(lines) + "\n"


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
    with context.stages.stage("clock path deck"):
        folder, _ = context.simulate("dcc", "dcc", deck_stimulus(context.vdd, context.duty))
    for name, value in read(folder, context.vdd).items():
        printed[name] = value
