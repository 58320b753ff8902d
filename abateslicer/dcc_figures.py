"""Duty error and settling of the dcc bench, read from its waveform file.

    python -m abateslicer.dcc_figures [--dir FOLDER] [--vdd VOLTS]

The folder and supply default to $SIGNOFF_DIR and $SIGNOFF_VDD.
"""

import sys

import numpy as np

from abateslicer import measure, post

WAVEFORMS = "dcc.txt"
COLUMNS = ["time", "v(clk)", "v(clkb)", "v(en)"]
WINDOW = 20e-9
LIMIT = 0.02
STOPPED = 0.5
LONG_PERIOD = 1.5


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


def figures(table, vdd):
    t, clk, clkb, en = (table[name] for name in COLUMNS)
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


def main(argv=None):
    return post.main("dcc_figures", __doc__.split("\n")[0], WAVEFORMS, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
