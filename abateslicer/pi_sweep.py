"""Phase and duty error of every interpolator code, from the bench clock through qgen, pi and dcc.

The pi bench and the lane benches run the sweep through abateslicer.lane, in parts side by side.
"""

from pathlib import Path

import numpy as np

from abateslicer import measure, ngspice
from abateslicer.stimulus import CLOCK_COMMON_MODE, UI, clock, mirror, pwl

WAVEFORMS = "pi.txt"
COLUMNS = ["time", "ck", "v(clk)", "v(clkb)", "v(outp)", "v(outn)", "supply"]

PERIOD = 2 * UI
PERIOD_PS = 1e12 * PERIOD
CODES = 128
STEP_PS = PERIOD_PS / CODES
BITS = 7
CLOCK_START = 1e-9
EN_TIME = 5e-9
CODE_EDGE = 50e-12
STOPPED = 0.5

# the first code is held while qgen locks and then dcc settles, and the first change comes 0.6 ns after a bench
# clock rise; the output moves a step a code, so the changes meet every point of the output period
SETTLING = 129.6e-9

# a change reaches the blend at the next strobe, up to a period later, and the slicer clock about a period and
# the dcc delay after that; with three periods a code, the last clk rise before the next change plus half a
# period, and the period that ends at it, belong to the code alone
HOLD = 3 * PERIOD
MARGIN = PERIOD / 2


def code_ends(count):
    """When each of count successive codes leaves the pins."""
    return SETTLING + HOLD * np.arange(count)


def _check_codes(first_code, last_code):
    if not 0 <= first_code < last_code < CODES:
        raise ValueError(f"codes {first_code} to {last_code} are not two or more within 0 to {CODES - 1}")


def _code_sources(codes, vdd):
    ends = code_ends(len(codes))
    lines = []
    for bit in range(BITS):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        if len(set(levels)) == 1:
            lines.append(f"vpi{bit} pi{bit} 0 {levels[0]:g}")
            continue
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                change = ends[index - 1]
                points += [(change, levels[index - 1]), (change + CODE_EDGE, levels[index])]
        lines.append(pwl(f"vpi{bit}", f"pi{bit}", points).rstrip())
    return lines


def stimulus(vdd, duty, first_code, last_code):
    """Bench clock, en, the code pins stepping from first_code to last_code, and the transient."""
    _check_codes(first_code, last_code)
    codes = list(range(first_code, last_code + 1))
    stop = code_ends(len(codes))[-1] + MARGIN + 0.1e-9
    ck = clock(CLOCK_START, stop, duty)
    lines = [
        pwl("vckp", "ckpe", ck).rstrip(),
        pwl("vckn", "ckne", mirror(ck, CLOCK_COMMON_MODE)).rstrip(),
        f"ven en 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd:g})",
        *_code_sources(codes, vdd),
        f".tran 5p {stop:g} 0 10p",
    ]
    return "\n".join(lines) + "\n"


def _measured_edges(t, clk, clkb, ref, level, ends):
    """Phase and duty error of each code at the last clk rise that belongs to it."""
    rises = measure.crossings(t, clk, level, "rise")
    rises_b = measure.crossings(t, clkb, level, "rise")
    phases, errors = [], []
    for end in ends:
        found = rises[rises < end + MARGIN]
        if found.size == 0:
            phases.append(phases[-1] if phases else 0.0)
            errors.append(STOPPED)
            continue
        edge = found[-1]
        earlier = ref[ref <= edge]
        phases.append(edge - earlier[-1] if earlier.size else 0.0)

        # a clock that has stopped or skipped an edge reads as 50%
        start = found[-2] if found.size > 1 else -np.inf
        between = rises_b[(rises_b > start) & (rises_b < edge)]
        if end + MARGIN - edge > 1.5 * PERIOD or edge - start > 1.5 * PERIOD or between.size != 1:
            errors.append(STOPPED)
        else:
            errors.append(abs(between[0] - start - (edge - start) / 2) / (edge - start))
    return np.array(phases), np.array(errors)


def phases(folder, vdd, first_code, last_code):
    """(phase ps, duty error %) of each code from first_code to last_code in one run's folder.

    The phase is the delay from the bench clock's rising crossing to the rise of clk, unwrapped across the
    codes; the duty error is the clk to clkb rise spacing against half a period, as a magnitude.
    """
    _check_codes(first_code, last_code)
    table = ngspice.read_table(Path(folder) / WAVEFORMS, COLUMNS)
    t = table["time"]
    ref = measure.crossings(t, table["ck"], 0.0, "rise")
    ends = code_ends(last_code - first_code + 1)
    delays, errors = _measured_edges(t, table["v(clk)"], table["v(clkb)"], ref, vdd / 2, ends)
    return 1e12 * np.unwrap(delays, period=PERIOD), 100 * errors


def unwrapped(phases_ps):
    """Phases joined across runs, each step taken within half a period."""
    phases_ps = np.unwrap(np.asarray(phases_ps, dtype=float), period=PERIOD_PS)
    return phases_ps - PERIOD_PS * np.floor(phases_ps[0] / PERIOD_PS)


def figures(phases_ps, duty_errors_pct):
    """Step, monotonicity, integral error and duty figures of a phase table that starts at code 0.

    A table of all 128 codes also counts the step from the last code back to the first, a period later.
    The integral error is taken against a line of slope period/128 with its offset fitted.
    """
    phases_ps = np.asarray(phases_ps, dtype=float)
    duty_errors_pct = np.abs(np.asarray(duty_errors_pct, dtype=float))
    if phases_ps.ndim != 1 or phases_ps.size < 2 or duty_errors_pct.shape != phases_ps.shape:
        raise ValueError("a phase table needs two or more codes and a duty error for each")
    steps = np.diff(phases_ps)
    if phases_ps.size == CODES:
        steps = np.append(steps, phases_ps[0] + PERIOD_PS - phases_ps[-1])
    line = STEP_PS * np.arange(phases_ps.size)
    offset = np.mean(phases_ps - line)
    return {
        "step_max_ps": float(steps.max()),
        "step_min_ps": float(steps.min()),
        "monotonic_violations": int(np.count_nonzero(steps <= 0)),
        "inl_ps": float(np.max(np.abs(phases_ps - line - offset))),
        "duty_error_pct": float(duty_errors_pct.max()),
    }


def output_figures(folder, first_code, last_code):
    """Supply current after settling, and the output common mode and smallest swing at the measured periods."""
    table = ngspice.read_table(Path(folder) / WAVEFORMS, COLUMNS)
    t = table["time"]
    ends = code_ends(last_code - first_code + 1)
    current = measure.mean_between(t, table["supply"], SETTLING, ends[-1])
    commons, swings = [], []
    for end in ends:
        inside = (t > end + MARGIN - PERIOD) & (t <= end + MARGIN)
        commons.append(np.mean((table["v(outp)"][inside] + table["v(outn)"][inside]) / 2))
        difference = table["v(outp)"][inside] - table["v(outn)"][inside]
        swings.append(difference.max() - difference.min())
    return current, min(commons), max(commons), min(swings)
