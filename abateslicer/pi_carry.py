"""Both interpolators on one qgen, each toggled across one carry of its code while the instant of the change
slides over the clk period.

The edge code is the data code plus 32, so the four decks bring 31/32, 63/64, 95/96 and 127/0 to each.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from abateslicer import measure, ngspice
from abateslicer.measure import MeasureError
from abateslicer.pi_sweep import BITS, CODE_EDGE, CODES, MAX_STEP, PERIOD, SETTLING, clock_sources
from abateslicer.stimulus import gray

DECK = "pi_carry"
WAVEFORMS = "pi_carry.txt"
COLUMNS = ["time", "ck", "v(clk)", "v(clkb)", "v(eclk)", "v(eclkb)", "v(en)"]
TABLE = "carry_changes.txt"

CARRIES = (31, 63, 95, 127)
EDGE_OFFSET = 32
CHANGES = 128
WORKERS = 4

# every change comes one code step later against the output than the one before, so over 128 changes the up
# steps, and the down steps, meet the whole clk period 25 ps apart
HOLD = 4 * PERIOD
SLIDE = PERIOD / CODES
INTERVAL = HOLD + SLIDE

# rise-to-rise intervals outside these bounds, in periods, count as a lost or an extra edge
LOST = 1.5
EXTRA = 0.5

# pins and clock of each interpolator, and its code above the data code
INTERPOLATORS = {"data": ("pid", "v(clk)", 0), "edge": ("pie", "v(eclk)", EDGE_OFFSET)}


# stimulus

def change_times(count=CHANGES):
    """When each code change starts at the pins."""
    return SETTLING + INTERVAL * np.arange(count)


def stop_time(count=CHANGES):
    return SETTLING + INTERVAL * count


def toggled(first_code, count=CHANGES):
    """The code held through settling and the code after each of count changes, first_code and the code above
    it in turn."""
    return [(first_code + index % 2) % CODES for index in range(count + 1)]


def _fine_pwl(name, node, points):
    # pwl() keeps six digits, which past 100 ns moves a change by up to 0.5 ps against its 12.5 ps slide
    pairs = [f"{t:.10g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def pin_sources(prefix, codes, vdd):
    """A source on each pin of one interpolator, in Gray code, that takes codes[k + 1] at change k."""
    times = change_times(len(codes) - 1)
    lines = []
    for bit in range(BITS):
        levels = [vdd * ((gray(code) >> bit) & 1) for code in codes]
        name, node = f"v{prefix}{bit}", f"{prefix}{bit}"
        if len(set(levels)) == 1:
            lines.append(f"{name} {node} 0 {levels[0]:g}")
            continue
        points = [(0.0, levels[0])]
        for time, before, after in zip(times, levels, levels[1:]):
            if after != before:
                points += [(time, before), (time + CODE_EDGE, after)]
        lines.append(_fine_pwl(name, node, points))
    return lines


def stimulus(vdd, duty, carry):
    """Bench clock, en, both codes toggling across carry and carry + 32, and the transient."""
    if not 0 <= carry < CODES:
        raise ValueError(f"carry {carry} is outside 0 to {CODES - 1}")
    stop = stop_time()
    lines = [
        *clock_sources(vdd, duty, stop),
        *[line for prefix, _, offset in INTERPOLATORS.values()
          for line in pin_sources(prefix, toggled(carry + offset), vdd)],
        f".tran 5p {stop:.10g} 0 {MAX_STEP:g}",
    ]
    return "\n".join(lines) + "\n"


# measures

def wrapped(difference):
    """Phase differences taken within half a period either way."""
    return (np.asarray(difference, dtype=float) + PERIOD / 2) % PERIOD - PERIOD / 2


def rise_phases(rises, references):
    """Delay of each clock rise after the last rising crossing of the bench clock at or before it."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        raise MeasureError("no clock rise to take a phase of")
    index = np.searchsorted(references, rises, side="right") - 1
    if np.any(index < 0):
        raise MeasureError(f"a clock rise at {rises[index < 0][0]:.4g} s comes before the bench clock's first")
    delays = rises - np.asarray(references)[index]
    if np.any(delays >= LOST * PERIOD):
        raise MeasureError("the bench clock stops before the clock does")
    return delays


def change_readings(rises, phases, changes, end):
    """Delay (s), phase error (s) and latency (periods) of each change.

    The delay runs from the last rise before the change to the change. The old phase is that rise's, the new
    one that of the last rise up to the next change (or end), and the error of a rise in between is its
    distance from the nearer of the two; the latency runs to the first rise nearer the new phase.
    """
    rises = np.asarray(rises, dtype=float)
    phases = np.asarray(phases, dtype=float)
    bounds = np.append(np.asarray(changes, dtype=float), end)
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("changes are not in order before the end")
    delays, errors, latencies = [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        before = np.flatnonzero(rises < start)
        inside = np.flatnonzero((rises > start) & (rises <= stop))
        if before.size == 0 or inside.size == 0:
            raise MeasureError(f"no clock rise before the change at {start:.6g} s, or none after it")
        old, new = phases[before[-1]], phases[inside[-1]]
        distance_old = np.abs(wrapped(phases[inside] - old))
        distance_new = np.abs(wrapped(phases[inside] - new))
        moved = np.flatnonzero(distance_new < distance_old)
        if moved.size == 0:
            raise MeasureError(f"the change at {start:.6g} s leaves the clock phase where it was")
        delays.append(start - rises[before[-1]])
        errors.append(np.max(np.minimum(distance_old, distance_new)))
        latencies.append((rises[inside[moved[0]]] - start) / PERIOD)
    return np.array(delays), np.array(errors), np.array(latencies)


def odd_edges(rises, start, end):
    """Rise-to-rise intervals on [start, end] longer than 1.5 periods or shorter than half a period; a clock
    that is late to rise after start, or stops before end, counts once more."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[(rises >= start) & (rises <= end)]
    if rises.size == 0:
        raise MeasureError(f"no clock rise between {start:.6g} and {end:.6g} s")
    intervals = np.diff(rises) / PERIOD
    count = np.count_nonzero(intervals > LOST) + np.count_nonzero(intervals < EXTRA)
    count += int(rises[0] - start > LOST * PERIOD) + int(end - rises[-1] > LOST * PERIOD)
    return int(count)


# one deck

def interpolator_readings(t, references, clk, vdd, changes, end):
    """Changes (delays, errors, latencies), narrowest pulse (s) and odd edges of one interpolator's clock."""
    level = vdd / 2
    rises = measure.crossings(t, clk, level, "rise")

    # only rises near the changes take a phase, because before qgen locks the output need not follow the
    # bench clock
    rises = rises[rises >= changes[0] - HOLD]
    readings = change_readings(rises, rise_phases(rises, references), changes, end)
    pulse = measure.narrowest_pulse(t, clk, level, changes[0], end)
    return readings, pulse, odd_edges(rises, changes[0], end)


def deck_readings(folder, vdd, carry):
    """Readings of both interpolators of one deck, by name, each with its own carry's lower code."""
    table = ngspice.read_table(Path(folder) / WAVEFORMS, COLUMNS)
    t = table["time"]
    if t[-1] < stop_time() - SLIDE:
        raise ngspice.SimulationError(f"{folder}: the run ends at {t[-1]:.6g} s, before {stop_time():.6g} s")
    references = measure.crossings(t, table["ck"], 0.0, "rise")
    changes = change_times()
    found = {}
    for name, (_, column, offset) in INTERPOLATORS.items():
        readings, pulse, odd = interpolator_readings(t, references, table[column], vdd, changes, t[-1])
        found[name] = {"carry": (carry + offset) % CODES, "changes": readings, "pulse": pulse, "odd": odd}
    return found


# figures

def change_rows(decks):
    """(interpolator, carry, direction, delay ps, error ps, latency periods) of every change of every deck."""
    rows = []
    for deck in decks:
        for name, found in deck.items():
            carry = found["carry"]
            label = f"{carry}/{(carry + 1) % CODES}"
            for index, (delay, error, latency) in enumerate(zip(*found["changes"])):
                direction = "up" if index % 2 == 0 else "down"
                rows.append((name, label, direction, 1e12 * delay, 1e12 * error, latency))
    return rows


def figures(decks):
    """Figures over every deck and both directions, and the row of the largest phase error."""
    rows = change_rows(decks)
    if not rows:
        raise MeasureError("no changes were measured")
    values = {}
    for name in INTERPOLATORS:
        errors = [row[4] for row in rows if row[0] == name]
        if not errors:
            raise MeasureError(f"no changes of the {name} interpolator were measured")
        values[f"{name}_phase_error_max_ps"] = max(errors)
    worst = max(rows, key=lambda row: row[4])
    values["phase_error_worst_interpolator"] = list(INTERPOLATORS).index(worst[0])
    values["phase_error_worst_carry"] = int(worst[1].split("/")[0])
    values["phase_error_worst_direction"] = 1 if worst[2] == "up" else -1
    values["worst_delay_ps"] = worst[3]
    for name in INTERPOLATORS:
        values[f"{name}_pulse_min_ps"] = 1e12 * min(deck[name]["pulse"] for deck in decks)
    values["lost_edges"] = sum(deck[name]["odd"] for deck in decks for name in INTERPOLATORS)
    latencies = [row[5] for row in rows]
    values["latency_min_periods"] = min(latencies)
    values["latency_max_periods"] = max(latencies)
    return values, worst


def table_text(rows):
    lines = ["interpolator carry direction delay_ps error_ps latency_periods"]
    lines += [f"{name} {carry} {direction} {delay:.2f} {error:.3f} {latency:.3f}"
              for name, carry, direction, delay, error, latency in rows]
    return "\n".join(lines) + "\n"


def bench(context, printed):
    """Four decks side by side, one a carry; the figures, and every change in carry_changes.txt."""
    with context.stages.stage("carry sweep"), ThreadPoolExecutor(WORKERS) as pool:
        jobs = [(carry, pool.submit(context.simulate, DECK, f"{DECK}_{carry}",
                                    stimulus(context.vdd, context.duty, carry)))
                for carry in CARRIES]
        folders = [(carry, job.result()[0]) for carry, job in jobs]
    decks = [deck_readings(folder, context.vdd, carry) for carry, folder in folders]
    (context.folder / TABLE).write_text(table_text(change_rows(decks)))
    values, worst = figures(decks)
    name, carry, direction, delay, error, _ = worst
    context.stages.say(f"largest phase error {error:.2f} ps: {name} {carry} {direction} at {delay:.0f} ps")
    for key, value in values.items():
        printed[key] = value
