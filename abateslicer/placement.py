"""Where the lane samples: the bench clock at a seeded phase, and the interpolator codes that bring the data
sample nearest the centre of the eye and the edge sample half a UI later.

Only the codes around each sample are swept. One settled code (the anchor) gives the clock path's delay, the
line of one step a code through it predicts the data code, and a window of codes either side of that code and
of its twin half a period later is swept; the data code is the swept code nearest the centre, modulo one UI,
and a window is widened while that code lies at its edge. The edge code, 32 codes later, is read in a run of
its own where no window holds it.
"""

import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from abateslicer import model, pi_sweep
from abateslicer.stimulus import UI

# the lane's time origin: the transmitter's first bit and the bench clock's first rise before its seeded phase
TX_START = 1e-9
FIRST_RISE = 1e-9

CLOCK_SEED = 1
CODES = pi_sweep.CODES
STEP = pi_sweep.PERIOD / CODES
EDGE_CODES = CODES // 4
TWIN_CODES = CODES // 2
ANCHOR_CODE = 0

# the line through the anchor misses a code's phase by at most twice the integral error, 36 ps at ff, under
# three steps
WINDOW_SIDE = 3
WINDOW = 2 * WINDOW_SIDE + 1


@dataclass
class Placement:
    """The bench clock's seeded phase, the interpolator codes and the sampling phases that they give."""

    clock_phase: float
    data_code: int
    edge_code: int
    sample_phase: float
    edge_phase: float
    phase_error: float


def bench_clock_phase(channel, corner):
    """First rising crossing of the bench clock after FIRST_RISE, drawn from a fixed seed for each run's name."""
    seed = [CLOCK_SEED, zlib.crc32(f"{channel} {corner}".encode())]
    return float(np.random.default_rng(seed).uniform(0, 2 * UI))


def instant(delay, clock_phase):
    """Sampling instant after the first bit's start, for a delay from the bench clock's rise to clk's rise."""
    return FIRST_RISE + clock_phase + delay - TX_START


def nearest(delays, clock_phase, centre):
    """The code of delays ({code: s}) whose instant lies nearest the centre modulo one UI, and its signed
    distance from it."""
    codes = sorted(delays)
    index, error = model.nearest_instant(centre, [instant(delays[code], clock_phase) for code in codes], UI)
    return codes[index], error


def predicted(anchor_delay, clock_phase, centre):
    """The data code that the line of one step a code through the anchor puts nearest the centre, of the two
    codes half a period apart that sample alike the lower."""
    line = {code: anchor_delay + STEP * (code - ANCHOR_CODE) for code in range(CODES)}
    code, _ = nearest(line, clock_phase, centre)
    return code % TWIN_CODES


def windows(code):
    """The runs of successive codes around a predicted data code and around its twin."""
    return [pi_sweep.successive(first - WINDOW_SIDE, WINDOW) for first in (code, code + TWIN_CODES)]


def widening(code, window):
    """The run that widens window past code, where a neighbour of code lies outside it; None if neither does."""
    if (code + 1) % CODES not in window:
        return pi_sweep.successive(code + 1, WINDOW)
    if (code - 1) % CODES not in window:
        return pi_sweep.successive(code - WINDOW, WINDOW)
    return None


def place(delays, clock_phase, centre, data_code=None):
    """Placement of data_code, by default the code of delays nearest the centre, and of its edge code, whose
    phase is not a number where delays lacks it."""
    if data_code is None:
        data_code, _ = nearest(delays, clock_phase, centre)
    _, error = nearest({data_code: delays[data_code]}, clock_phase, centre)
    edge_code = (data_code + EDGE_CODES) % CODES
    edge_delay = (delays.get(edge_code, np.nan) - delays[data_code]) % (2 * UI)
    return Placement(clock_phase, data_code, edge_code, centre + error, centre + error + edge_delay, error)


def sweep(context, runs, delays, duties):
    """Run the decks of runs side by side and add their codes to delays and duties."""
    runs = [codes for index, codes in enumerate(runs) if codes not in runs[:index]]
    if not runs:
        return
    with ThreadPoolExecutor(len(runs)) as pool:
        found, found_duties, _ = pi_sweep.collect(pi_sweep.submit(context, pool, runs), context.vdd)
    for code, delay in found.items():
        delays.setdefault(code, delay)
        duties.setdefault(code, found_duties[code])


def submit_anchor(context, pool):
    """The anchor's deck, started beside the block decks."""
    return pi_sweep.submit(context, pool, [[ANCHOR_CODE]])


def placements(context, anchor, targets, edges=True):
    """The placement of each channel of targets ({channel: (clock phase, eye centre)}) from the anchor's job,
    and the delays and duty errors of every code swept ({code: s}, {code: %}). Without edges the edge codes
    are not swept, and each placement's edge phase is not a number."""
    delays, duties, _ = pi_sweep.collect(anchor, context.vdd)
    anchor_delay = delays[ANCHOR_CODE]
    groups = {channel: windows(predicted(anchor_delay, *target)) for channel, target in targets.items()}
    runs = [list(window) for group in groups.values() for window in group]

    # a window whose nearest code lies at its edge is widened by one more window, at most until the codes run out
    for _ in range(CODES // WINDOW + 1):
        sweep(context, runs, delays, duties)
        runs = []
        for channel, target in targets.items():
            for window in groups[channel]:
                code, _ = nearest({code: delays[code] for code in window}, *target)
                run = widening(code, window)
                if run is not None:
                    window.extend(run)
                    runs.append(run)
        if not runs:
            break

    found = {}
    for channel, target in targets.items():
        swept = {code: delays[code] for window in groups[channel] for code in window}
        found[channel] = nearest(swept, *target)[0]
    if edges:
        sweep(context, [[(code + EDGE_CODES) % CODES] for code in found.values()
                        if (code + EDGE_CODES) % CODES not in delays], delays, duties)
    placed = {}
    for channel, target in targets.items():
        placed[channel] = place(delays, *target, found[channel])
    return placed, delays, duties
