"""Phase and duty error of interpolator codes, from the bench clock through qgen, pi and dcc.

The pi bench sweeps every code, in three decks side by side; the blocks bench and the lanes sweep the codes around their samples
(abateslicer.placement). Each runs its decks in its own folder.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from abateslicer import measure, ngspice
from abateslicer.stimulus import CLOCK_COMMON_MODE, UI, clock, gray, mirror, pwl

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
SETTLING = 75.2e-9

# a change is captured within a period, reaches the blend half a period later and the slicer clock a period and
# the dcc delay after that, and the dcc's loop takes up the step of the edge that moves first; with four periods
# a code, the last clk rise before the next change plus half a period, and the period that ends at it, belong
# to the code alone and are settled at every corner (with three, the carries at ss still moved)
HOLD = 4 * PERIOD
MARGIN = PERIOD / 2

# against 10 ps, a 15 ps largest step moved no step or integral error of the sweep by more than 0.45 ps and no
# duty error by more than 0.04 points at tt, ss and ff, and took a quarter less CPU
MAX_STEP = 15e-12


def code_ends(count):
    """When each of count successive codes leaves the pins."""
    return SETTLING + HOLD * np.arange(count)


def successive(first_code, count):
    """count codes from first_code on, each a step after the one before, 127 followed by 0."""
    return [(first_code + index) % CODES for index in range(count)]


def _check_codes(codes):
    if not codes or len(codes) > CODES or not all(0 <= code < CODES for code in codes):
        raise ValueError(f"codes {codes} are not one to {CODES} codes within 0 to {CODES - 1}")
    if any((after - before) % CODES != 1 for before, after in zip(codes, codes[1:])):
        raise ValueError(f"codes {codes} do not follow each other a step apart")


def _code_sources(codes, vdd):
    ends = code_ends(len(codes))
    lines = []
    for bit in range(BITS):
        levels = [vdd * ((gray(code) >> bit) & 1) for code in codes]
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


def clock_sources(vdd, duty, stop, en_time=EN_TIME):
    """The bench clock until stop, and the enable of qgen, the interpolators and the dcc."""
    ck = clock(CLOCK_START, stop, duty)
    return [
        pwl("vckp", "ckpe", ck).rstrip(),
        pwl("vckn", "ckne", mirror(ck, CLOCK_COMMON_MODE)).rstrip(),
        f"ven en 0 pwl(0 0 {en_time:g} 0 {en_time + 50e-12:g} {vdd:g})",
    ]


def stimulus(vdd, duty, codes):
    """Bench clock, en, the code pins stepping through codes, and the transient."""
    _check_codes(codes)
    stop = code_ends(len(codes))[-1] + MARGIN + 0.1e-9
    lines = [
        *clock_sources(vdd, duty, stop),
        *_code_sources(codes, vdd),
        f".tran 5p {stop:g} 0 {MAX_STEP:g}",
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


def phases(folder, vdd, count):
    """(phase ps, duty error %) of each of the count codes of one run's folder.

    The phase is the delay from the bench clock's rising crossing to the rise of clk, unwrapped across the
    codes; the duty error is the clk to clkb rise spacing against half a period, as a magnitude.
    """
    if count < 1:
        raise ValueError("a run holds one code or more")
    table = ngspice.read_table(Path(folder) / WAVEFORMS, COLUMNS)
    t = table["time"]
    ref = measure.crossings(t, table["ck"], 0.0, "rise")
    ends = code_ends(count)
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


def output_figures(folder, count):
    """Supply current after settling, and the output common mode and smallest swing at the measured periods."""
    table = ngspice.read_table(Path(folder) / WAVEFORMS, COLUMNS)
    t = table["time"]
    ends = code_ends(count)
    current = measure.mean_between(t, table["supply"], SETTLING, ends[-1])
    commons, swings = [], []
    for end in ends:
        inside = (t > end + MARGIN - PERIOD) & (t <= end + MARGIN)
        commons.append(np.mean((table["v(outp)"][inside] + table["v(outn)"][inside]) / 2))
        difference = table["v(outp)"][inside] - table["v(outn)"][inside]
        swings.append(difference.max() - difference.min())
    return current, min(commons), max(commons), min(swings)


# runs of successive codes, each a deck of its own, side by side; the pi bench sweeps every code in three parts,
# and the benches that place a sample sweep only the codes around it (abateslicer.placement)

def submit(context, pool, runs):
    """Start a deck for each list of successive codes in runs; returns (codes, job) of each."""
    return [(codes, pool.submit(context.simulate, "pi", f"pi_{codes[0]}_{codes[-1]}",
                                stimulus(context.vdd, context.duty, codes)))
            for codes in runs]


def collect(jobs, vdd):
    """Delay (s) and duty error (%) of every code of the jobs of submit(), by code, and the folder of each run.

    A code met in two runs keeps its first reading.
    """
    delays, duties, folders = {}, {}, []
    for codes, job in jobs:
        folder, _ = job.result()
        run_phases, run_duties = phases(folder, vdd, len(codes))
        for code, phase, duty in zip(codes, run_phases, run_duties):
            delays.setdefault(code, 1e-12 * phase)
            duties.setdefault(code, float(duty))
        folders.append((codes, folder))
    return delays, duties, folders


# the pi bench sweeps the codes in three decks side by side, each from four codes before its first measured code:
# the first code of a deck is held through the settling and read 0.9 ps from its reading inside the sweep, and
# the next three up to 0.2 ps, while from the fifth on a deck's readings kept one offset to 0.01 ps (tt, 45%,
# codes 64 to 127 against the one-deck sweep of .ci/run on b2e5e42); each deck's readings carry an offset of
# their own (0.9 ps there), so each deck is aligned on the one before at the code that both measure, and every
# step between neighbouring codes, the one from 127 to 0 included, is made within one deck
LEAD_CODES = 4
PARTS = ((0, 44), (43, 44), (86, 43))


def part_runs():
    """The codes of each deck of the pi bench: LEAD_CODES codes, then those that it measures."""
    return [successive(first - LEAD_CODES, LEAD_CODES + count) for first, count in PARTS]


def spliced(parts):
    """One phase table (ps) of every code from the measured codes of the parts, {code: phase} each, every part
    shifted onto the one before at the code where they meet; and how far the last part's reading of code 0, a
    period on, lies from the first part's (the splice's closure, ps)."""
    table = dict(parts[0])
    offset = 0.0
    for (first, _), part in zip(PARTS[1:], parts[1:]):
        if first not in part or first not in table:
            raise ValueError(f"the parts do not both read code {first}")
        offset = table[first] - part[first]
        for code, phase in part.items():
            if code != 0:
                table.setdefault(code, phase + offset)
    if sorted(table) != list(range(CODES)) or 0 not in parts[-1]:
        raise ValueError("the parts do not measure every code once and code 0 again")
    return [table[code] for code in range(CODES)], parts[-1][0] + offset - table[0] - PERIOD_PS


def bench(context, printed):
    """The pi bench: every code in three decks, the sweep's figures, and its code table in the bench's folder."""
    runs = part_runs()
    with context.stages.stage("interpolator sweep"), ThreadPoolExecutor(len(runs)) as pool:
        jobs = submit(context, pool, runs)
        folders = [(codes, job.result()[0]) for codes, job in jobs]
    parts, duties = [], {}
    for codes, folder in folders:
        run_phases, run_duties = phases(folder, context.vdd, len(codes))
        measured = list(zip(codes, run_phases, run_duties))[LEAD_CODES:]
        parts.append({code: phase for code, phase, _ in measured})
        for code, _, duty in measured:
            duties.setdefault(code, float(duty))
    table, closure_ps = spliced(parts)
    phase_ps = unwrapped(table)
    duty_pct = np.array([duties[code] for code in range(CODES)])
    lines = ["code phase_ps duty_error_pct"]
    lines += [f"{code} {phase:.2f} {duty:.4f}" for code, (phase, duty) in enumerate(zip(phase_ps, duty_pct))]
    (context.folder / "pi_phases.txt").write_text("\n".join(lines) + "\n")
    for name, value in figures(phase_ps, duty_pct).items():
        printed[name] = value
    printed["splice_closure_ps"] = closure_ps
    outputs = [output_figures(folder, len(codes)) for codes, folder in folders]
    printed["supply_ua"] = 1e6 * float(np.mean([current for current, *_ in outputs]))
    printed["output_cm_min_v"] = min(low for _, low, _, _ in outputs)
    printed["output_cm_max_v"] = max(high for _, _, high, _ in outputs)
    printed["output_swing_min_mvppd"] = 1e3 * min(swing for *_, swing in outputs)
