"""Locked delay, phase spacings and lock time of the qgen bench, read from its waveform file.

    python -m abateslicer.qgen_figures [--dir FOLDER] [--vdd VOLTS]

The folder and supply default to $SIGNOFF_DIR and $SIGNOFF_VDD.
"""

import sys

import numpy as np

from abateslicer import measure, post

WAVEFORMS = "qgen.txt"
PHASES = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
LINE_END = "v(xqgen.ph360)"
COLUMNS = ["time", *PHASES, LINE_END, "v(en)"]
PERIOD = 1.6e-9
WINDOW = 20e-9
TOLERANCE = 10e-12
CLOSING = 1.25


def period_of(rises, start):
    """Median ph0 period after start, or the bench period when ph0 has stopped."""
    late = rises[rises >= start]
    if late.size < 2:
        return PERIOD
    return float(np.median(np.diff(late)))


def spacings(rises, period):
    """The four spacings of each period that starts at a ph0 rise, and the time of the edge that ends each.

    A phase that does not rise within a period of the edge before it stops the chain there, and every
    spacing from there to the end of that period gets an error of a quarter period.
    """
    starts = rises[0]
    found = np.full((starts.size, 4), np.nan)
    ends = np.full((starts.size, 4), np.nan)
    for i, start in enumerate(starts):
        edge = start
        for k in range(4):
            following = rises[(k + 1) % 4]
            later = following[following > edge]
            if later.size == 0 or later[0] - edge > period:
                break
            found[i, k] = later[0] - edge
            ends[i, k] = edge = later[0]
    return found, ends


def spacing_errors(found, period):
    errors = np.abs(found - period / 4)
    return np.where(np.isnan(errors), period / 4, errors)


def figures(table, vdd):
    t = table["time"]
    level = vdd / 2
    enabled = measure.crossings(t, table["v(en)"], level, "rise")
    if enabled.size != 1:
        raise measure.MeasureError(f"en rises {enabled.size} times, not once")
    en_time = enabled[0]
    run_after_en = t[-1] - en_time
    window_start = t[-1] - WINDOW

    rises = [measure.crossings(t, table[name], level, "rise") for name in PHASES]
    line_rises = measure.crossings(t, table[LINE_END], level, "rise")
    period = period_of(rises[0], window_start)
    found, ends = spacings(rises, period)
    errors = spacing_errors(found, period)

    # periods inside the window whose chain closes before the run ends
    starts = rises[0]
    closed = starts + CLOSING * period <= t[-1]
    last = (starts >= window_start) & closed
    values = {}
    if last.any():
        means = [np.nanmean(found[last, k]) if np.isfinite(found[last, k]).any() else 0.0 for k in range(4)]
        worst = float(np.max(errors[last]))
    else:
        means = [0.0] * 4
        worst = PERIOD / 4

    # line delay, paired with the ph0 edge of the next period
    delays = []
    for start in starts[last]:
        near = line_rises[np.abs(line_rises - (start + period)) < period / 2]
        if near.size:
            delays.append(near[0] - start)
    values["locked_delay_ps"] = 1e12 * float(np.mean(delays)) if delays else 0.0
    for k, mean in enumerate(means):
        values[f"spacing{k}_ps"] = 1e12 * mean
    values["spacing_error_ps"] = 1e12 * worst

    # lock: the last spacing outside the tolerance, counted by the edge that closes it
    after = closed & (starts + period > en_time)
    stamps = np.where(np.isnan(ends), starts[:, None] + period, ends)[after]
    outside = stamps[errors[after] > TOLERANCE]
    if not after.any() or starts[after][-1] < window_start or errors[after][-1].max() > TOLERANCE:
        lock = run_after_en
    elif outside.size == 0:
        lock = 0.0
    else:
        lock = max(float(outside.max()) - en_time, 0.0)
    values["lock_ns"] = 1e9 * lock
    return values


def main(argv=None):
    return post.main("qgen_figures", __doc__.split("\n")[0], WAVEFORMS, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
