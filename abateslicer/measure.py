"""Measurements on ngspice waveforms, with time in seconds."""

import numpy as np

EDGES = ("rise", "fall", "both")


class MeasureError(ValueError):
    pass


def _waveform(t, *signals):
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(v, dtype=float) for v in signals]
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if any(v.shape != t.shape for v in signals):
        raise MeasureError("time and values differ in length")
    if not all(np.all(np.isfinite(x)) for x in [t, *signals]):
        raise MeasureError("time or values not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return (t, *signals)


def _window(t, t0, t1):
    if not (np.isfinite(t0) and np.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0} to {t1} s is empty or outside {t[0]} to {t[-1]} s")


def _bits(x, name):
    bits = np.asarray(x)
    if bits.dtype == bool:
        bits = bits.astype(int)
    if bits.ndim != 1 or bits.dtype.kind not in "iu" or np.any((bits != 0) & (bits != 1)):
        raise MeasureError(f"{name} must be a 1-D array of 0/1 integers")
    return bits


def _span(t, v, t0, t1):
    """Samples of the interpolated waveform on [t0, t1], ends included."""
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    return times, np.interp(times, t, v)


def _time_above(t, v, level, t0, t1):
    times, values = _span(t, v, t0, t1)
    v0, v1 = values[:-1], values[1:]
    step = v1 - v0
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = (level - v0) / step
    share = np.where(step > 0, np.clip(1 - cross, 0, 1), np.clip(cross, 0, 1))
    share = np.where(step == 0, (v0 > level).astype(float), share)
    return float(np.sum(share * np.diff(times)))


def crossings(t, v, level, edge):
    t, v = _waveform(t, v)
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("level not finite")

    # a sample exactly at the level counts as below, so rises and falls alternate
    above = v > level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    chosen = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    i = np.flatnonzero(chosen)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _crossings_in(t, v, level, edge, t0, t1):
    _window(t, t0, t1)
    found = crossings(t, v, level, edge)
    return found[(found >= t0) & (found <= t1)]


def sample(t, v, times):
    t, v = _waveform(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise MeasureError("no sample times")
    if not np.all(np.isfinite(times)) or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample time outside {t[0]} to {t[-1]} s")
    return np.interp(times, t, v)


def eye_opening(values, bits):
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise MeasureError("values and bits differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values not finite")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def compare_bits(received, sent, max_offset):
    """(errors, offset) of received against sent[offset:], fewest errors and then smallest offset."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if received.size == 0:
        raise MeasureError("no received bits")
    if int(max_offset) != max_offset or max_offset < 0:
        raise MeasureError(f"max_offset must be a whole number from 0, not {max_offset}")

    best = None
    for offset in range(int(max_offset) + 1):
        if sent.size < received.size + offset:
            break
        errors = int(np.count_nonzero(received != sent[offset:offset + received.size]))
        if best is None or errors < best[0]:
            best = (errors, offset)
    if best is None:
        raise MeasureError(f"{sent.size} sent bits are too few for {received.size} received")
    return best


def _integral(t, v, t0, t1):
    t, v = _waveform(t, v)
    times, values = _span(t, v, t0, t1)
    return float(np.trapezoid(values, times))


def mean_between(t, v, t0, t1):
    return _integral(t, v, t0, t1) / (t1 - t0)


def energy_between(t, power, t0, t1):
    return _integral(t, power, t0, t1)


def settling_time(t, v, target, tolerance, start):
    """Time from start to the last entry into target +/- tolerance, or the whole run if never."""
    t, v = _waveform(t, v)
    if not (np.isfinite(target) and np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError("target and tolerance must be finite, tolerance above zero")
    times, values = _span(t, v, start, t[-1])

    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        return float(t[-1] - start)

    # enter through the bound on the side of the last sample outside
    bound = target + tolerance if values[last] > target else target - tolerance
    v0, v1 = values[last], values[last + 1]
    entry = times[last] + (bound - v0) * (times[last + 1] - times[last]) / (v1 - v0)
    return float(entry - start)


def duty_cycle(t, v, level, t0, t1):
    """Share of time above level over the whole periods in the window."""
    t, v = _waveform(t, v)
    rises = _crossings_in(t, v, level, "rise", t0, t1)

    # a stopped clock reads as 0 or 100%
    if rises.size < 2:
        return 1.0 if _time_above(t, v, level, t0, t1) > 0.5 * (t1 - t0) else 0.0
    return _time_above(t, v, level, rises[0], rises[-1]) / (rises[-1] - rises[0])


def edge_spacing_error(t, clk, clkb, level, t0, t1):
    """|mean spacing of clk to clkb rising edges - period/2| as a share of the clk period."""
    t, clk, clkb = _waveform(t, clk, clkb)
    rises = _crossings_in(t, clk, level, "rise", t0, t1)
    if rises.size < 2:
        return 0.5

    # clkb must rise once in every clk period, or it counts as stopped
    rises_b = crossings(t, clkb, level, "rise")
    starts, ends = rises[:-1], rises[1:]
    following = np.searchsorted(rises_b, starts, side="left")
    if following[-1] >= rises_b.size or np.any(rises_b[following] >= ends):
        return 0.5
    spacing = np.mean(rises_b[following] - starts)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(abs(spacing - period / 2) / period)


def cycle_spacing_errors(t, clk, clkb, level):
    """Duty error of each whole clk period, at the clk rise that ends it: |clk to clkb rise - period/2| / period.

    A period in which clkb does not rise has an error of 0.5.
    """
    t, clk, clkb = _waveform(t, clk, clkb)
    rises = crossings(t, clk, level, "rise")
    if rises.size < 2:
        raise MeasureError("fewer than two rising clk edges")
    rises_b = crossings(t, clkb, level, "rise")
    starts, ends = rises[:-1], rises[1:]
    following = np.searchsorted(rises_b, starts, side="left")
    inside = following < rises_b.size
    spacing = np.full(starts.size, np.inf)
    spacing[inside] = rises_b[following[inside]] - starts[inside]
    period = ends - starts
    errors = np.where(spacing < period, np.abs(spacing - period / 2) / period, 0.5)
    return ends, errors


def narrowest_pulse(t, v, level, t0, t1):
    """Shortest time between neighbouring crossings of level on [t0, t1], high or low; a waveform that crosses
    fewer than twice there has no pulse."""
    found = _crossings_in(t, v, level, "both", t0, t1)
    if found.size < 2:
        raise MeasureError(f"{found.size} crossings of {level:g} on the window, too few for a pulse")
    return float(np.min(np.diff(found)))


def delay(t, a, b, level_a, level_b, edge_a, edge_b, t0, t1):
    """Mean time from each crossing of a in the window to the next crossing of b."""
    t, a, b = _waveform(t, a, b)
    starts = _crossings_in(t, a, level_a, edge_a, t0, t1)
    if starts.size == 0:
        raise MeasureError(f"no {edge_a} crossing of {level_a} in {t0} to {t1} s")
    ends = crossings(t, b, level_b, edge_b)
    following = np.searchsorted(ends, starts, side="left")
    if following[-1] >= ends.size:
        raise MeasureError(f"no {edge_b} crossing of {level_b} after {starts[-1]} s")
    return float(np.mean(ends[following] - starts))


def setup_hold(t, data, clock, level, edge, t0, t1):
    """Smallest setup and hold margins of data around the clock's capturing edges in [t0, t1].

    Setup is the time from the last data transition before an edge to the edge, hold the time from the edge
    to the next data transition. Edges with no data transition on one side give no figure on that side.
    """
    t, data, clock = _waveform(t, data, clock)
    edges = _crossings_in(t, clock, level, edge, t0, t1)
    if edges.size == 0:
        raise MeasureError(f"no {edge} clock edge in {t0} to {t1} s")
    changes = crossings(t, data, level, "both")
    before = np.searchsorted(changes, edges, side="right") - 1
    after = before + 1
    setups = edges[before >= 0] - changes[before[before >= 0]]
    holds = changes[after[after < changes.size]] - edges[after < changes.size]
    if setups.size == 0 or holds.size == 0:
        raise MeasureError("the data never changes around the clock edges")
    return float(setups.min()), float(holds.min())


def _longest_stretch(t, v, level):
    """Longest time that v stays at or above level, with each stretch ended where v crosses level."""
    above = v >= level
    if not above.any():
        return 0.0
    change = np.diff(above.astype(int))
    starts = np.flatnonzero(change == 1) + 1
    ends = np.flatnonzero(change == -1)
    if above[0]:
        starts = np.concatenate(([0], starts))
    if above[-1]:
        ends = np.concatenate((ends, [v.size - 1]))

    begin = t[starts].astype(float)
    inner = starts > 0
    i = starts[inner]
    begin[inner] = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    finish = t[ends].astype(float)
    inner = ends < v.size - 1
    j = ends[inner]
    finish[inner] = t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return float(np.max(finish - begin))


def held_excursion(t, v, low, high, hold, t0, t1):
    """Largest distance beyond low or high that v keeps for at least hold seconds in [t0, t1], or 0 if none.

    An edge's overshoot that lasts less than hold does not count; a level held longer does.
    """
    t, v = _waveform(t, v)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError(f"rails {low} and {high} V are not an increasing pair")
    if not (np.isfinite(hold) and hold > 0):
        raise MeasureError("hold must be a time above zero")
    times, values = _span(t, v, t0, t1)
    if hold > t1 - t0:
        raise MeasureError(f"hold {hold} s is longer than the window {t1 - t0} s")

    # bisect on the level, since the longest stretch beyond it only shortens as the level moves out
    worst = 0.0
    for beyond in (values - high, low - values):
        if _longest_stretch(times, beyond, 0.0) < hold:
            continue
        inside, outside = 0.0, float(beyond.max())
        while outside - inside > 1e-7:
            middle = 0.5 * (inside + outside)
            if _longest_stretch(times, beyond, middle) >= hold:
                inside = middle
            else:
                outside = middle
        worst = max(worst, inside)
    return worst


def worst_excursion(t, signals, low, high, hold, t0, t1):
    """(held excursion, name) of the signal that keeps the largest one, from a mapping of names to values."""
    if not signals:
        raise MeasureError("no signals")
    found = [(held_excursion(t, v, low, high, hold, t0, t1), name) for name, v in signals.items()]
    return max(found, key=lambda item: item[0])
