"""Pulse-response model of the lane: superposition, peak distortion and the timing budget."""

from dataclasses import dataclass

import numpy as np

UI = 800e-12
Q_1E12 = 7.03
NOISE_RMS = 1e-3
JITTER_RMS = 2e-12
PHASE_STEP = 5e-12


class ModelError(ValueError):
    pass


@dataclass
class Pulse:
    """Differential response at the slicer input to one transmitted UI, time from the pulse's start."""

    t: np.ndarray
    v: np.ndarray

    def __post_init__(self):
        self.t = np.asarray(self.t, dtype=float)
        self.v = np.asarray(self.v, dtype=float)
        if self.t.size < 2 or self.t.shape != self.v.shape or np.any(np.diff(self.t) <= 0):
            raise ModelError("a pulse response needs increasing time and one value for each time")
        if not np.all(np.isfinite(self.v)):
            raise ModelError("pulse response not finite")

    def at(self, times):
        """Response at the given times; zero before the record and its last value held after it."""
        return np.interp(times, self.t, self.v, left=0.0, right=self.v[-1])

    def cursors(self, phase, post):
        """h[k] for k = -pre .. post at phase + k UI, with every earlier UI of the record as precursor."""
        # a phase before the record still has its main cursor, of zero
        pre = max(0, int(np.floor((phase - self.t[0]) / UI)))
        k = np.arange(-pre, post + 1)
        return k, self.at(phase + k * UI)

    def peak_phase(self):
        return float(self.t[np.argmax(self.v)])


SMALL_SIGNAL_V = 20e-3


@dataclass
class Transfer:
    """Large-signal dc transfer of one stage, differential output against differential input, in volts.

    Only the part that rises on both sides of zero input is kept, so the curve can be inverted.
    """

    input_v: np.ndarray
    output_v: np.ndarray

    def __post_init__(self):
        x = np.asarray(self.input_v, dtype=float)
        y = np.asarray(self.output_v, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 5 or not np.all(np.isfinite(np.concatenate((x, y)))):
            raise ModelError("a transfer needs at least five finite points, one output for each input")
        if np.any(np.diff(x) <= 0) or not x[0] < 0 < x[-1]:
            raise ModelError("a transfer needs increasing inputs on both sides of zero")

        # a sweep past saturation can end flat or falling by microvolts
        zero = int(np.argmin(np.abs(x)))
        low = high = zero
        while low > 0 and y[low - 1] < y[low]:
            low -= 1
        while high < x.size - 1 and y[high + 1] > y[high]:
            high += 1
        self.input_v, self.output_v = x[low:high + 1], y[low:high + 1]

        small = np.abs(self.input_v) <= SMALL_SIGNAL_V
        if np.count_nonzero(small) < 3 or not self.input_v[0] < 0 < self.input_v[-1]:
            raise ModelError("the transfer does not rise through zero input")
        self.gain_v_per_v = float(np.polyfit(self.input_v[small], self.output_v[small], 1)[0])
        self.offset_v = float(np.interp(0.0, self.input_v, self.output_v))

    def output_at(self, input_v):
        """F(v), held at its end values beyond the sweep."""
        return np.interp(input_v, self.input_v, self.output_v)

    def input_at(self, output_v):
        """F^-1(y), held at the sweep's ends beyond the output range."""
        return np.interp(output_v, self.output_v, self.input_v)


def compressed_v(linear_v, transfer):
    """y = F(x / G) - F(0): the level that the stage gives where its small-signal gain G alone would give x."""
    return transfer.output_at(np.asarray(linear_v, dtype=float) / transfer.gain_v_per_v) - transfer.offset_v


def linearised_v(level_v, transfer):
    """x = G F^-1(y + F(0)), the inverse of compressed_v."""
    return transfer.gain_v_per_v * transfer.input_at(np.asarray(level_v, dtype=float) + transfer.offset_v)


def compression_pct(input_v, transfer):
    """How far F(v) falls short of G v, in percent of G v."""
    linear = transfer.gain_v_per_v * input_v
    return 100 * (1 - (transfer.output_at(input_v) - transfer.offset_v) / linear)


def post_cursors(pulse):
    return int(np.ceil((pulse.t[-1] - pulse.t[0]) / UI))


def worst_eye(pulse, phase, taps):
    """Peak-distortion vertical opening (differential, peak to peak) with DFE weights taps[0], taps[1].

    The summer's compression is left out. The margin is decided at the eye's edges, where the slicer input is a
    few tens of mV and the summer is linear, so the compression would enter only through linearised cursors,
    which widen the eye and are least certain where fast edges carry the summer past its dc transfer.
    """
    k, h = pulse.cursors(phase, post_cursors(pulse))
    residual = h.copy()
    for index, weight in enumerate(taps, start=1):
        residual[k == index] -= weight
    isi = np.sum(np.abs(residual[k != 0]))
    return 2 * (h[k == 0][0] - isi)


def prbs_levels(pulse, phase, bits, taps, indices, transfer=None):
    """y[n] at the slicer input for the sent bits, by superposition, with the DFE fed by the sent bits.

    Given the summer's transfer, the cursors are linearised, superposed, and compressed again before the taps,
    whose currents join the main pair's in the summer's loads. The pulse deck's single bit is compressed at its
    peak as well, which is why the cursors are linearised first. A cursor above the summer's dc limit, which
    fast edges reach at the short channel's high CTLE codes, is held at the end of the sweep.
    """
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    k, h = pulse.cursors(phase, post_cursors(pulse))
    n = np.asarray(indices)
    if n.max() - k.min() >= len(symbols) or n.min() - max(k.max(), len(taps)) < 0:
        raise ModelError("the bits do not cover the pulse response around the compared bits")
    if transfer is not None:
        h = linearised_v(h, transfer)
    y = np.zeros(n.size)
    for shift, value in zip(k, h):
        y += value * symbols[n - shift]
    if transfer is not None:
        y = compressed_v(y, transfer)
    for index, weight in enumerate(taps, start=1):
        y -= weight * symbols[n - index]
    return y


def superpose(pulse, bits, start, times):
    """Waveform of the sent bits from the response to one bit, bit n starting at start + n UI."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    times = np.asarray(times, dtype=float)
    out = np.zeros(times.size)
    for n, symbol in enumerate(symbols):
        out += symbol * pulse.at(times - start - n * UI)
    return out


def nearest_code(target, weights):
    """The code whose measured weight is closest to target."""
    return int(np.argmin(np.abs(np.asarray(weights) - target)))


def dfe_codes(pulse, phase, tap1_weights, tap2_weights):
    k, h = pulse.cursors(phase, 2)
    code1 = nearest_code(h[k == 1][0], tap1_weights)
    code2 = nearest_code(h[k == 2][0], tap2_weights)
    return code1, code2, (tap1_weights[code1], tap2_weights[code2])


@dataclass
class Opening:
    code: int
    phase: float
    taps: tuple
    tap_codes: tuple
    eye: float
    left: float
    right: float
    margin_ui: float


def best_phase(pulse, tap1_weights, tap2_weights):
    """Phase of the widest worst-case eye when the DFE codes are chosen for that phase, and those codes."""
    peak = pulse.peak_phase()
    phases = np.arange(peak - UI, peak + UI, PHASE_STEP)
    eyes = [worst_eye(pulse, phase, dfe_codes(pulse, phase, tap1_weights, tap2_weights)[2]) for phase in phases]
    phase = float(phases[int(np.argmax(eyes))])
    code1, code2, taps = dfe_codes(pulse, phase, tap1_weights, tap2_weights)
    return phase, (code1, code2), taps


def horizontal_opening(pulse, taps, offset, duty_spacing):
    """Eye centre and timing margin at an estimated 1e-12 with the DFE weights held at taps.

    Only the sampling phase moves. The eye's vertical half-opening must exceed the residual offset and Q times
    the noise; the sampling instant is the phase farthest from both edges of that eye, and the margin is that
    distance less Q times the jitter and the full spacing error between even and odd samples.
    """
    peak = pulse.peak_phase()
    phases = np.arange(peak - UI, peak + UI, PHASE_STEP)
    half = np.array([worst_eye(pulse, phase, taps) / 2 for phase in phases])
    good = half - offset - Q_1E12 * NOISE_RMS
    best = int(np.argmax(good))
    if good[best] <= 0:
        phase = phases[best]
        return Opening(-1, phase, tuple(taps), (-1, -1), 2 * half[best], phase, phase, 0.0)
    left = best
    while left > 0 and good[left - 1] > 0:
        left -= 1
    right = best
    while right < len(phases) - 1 and good[right + 1] > 0:
        right += 1
    edge_left = _zero(phases, good, left - 1, left) if left > 0 else phases[0]
    edge_right = _zero(phases, good, right, right + 1) if right < len(phases) - 1 else phases[-1]
    centre = (edge_left + edge_right) / 2
    half_width = (edge_right - edge_left) / 2
    margin = max(0.0, (half_width - Q_1E12 * JITTER_RMS - duty_spacing) / UI)
    return Opening(-1, centre, tuple(taps), (-1, -1), worst_eye(pulse, centre, taps), edge_left, edge_right, margin)


def margin_at(opening, phase, duty_spacing):
    """Timing margin when the sample sits at phase instead of the eye centre, in UI."""
    if opening.margin_ui <= 0:
        return 0.0
    half_width = min(phase - opening.left, opening.right - phase)
    return max(0.0, (half_width - Q_1E12 * JITTER_RMS - duty_spacing) / UI)


def nearest_instant(target, instants, period):
    """Code whose instant lies nearest target modulo period, and its signed distance from target."""
    errors = (np.asarray(instants) - target + period / 2) % period - period / 2
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code])


def early_share(ctle_pulse, phase, bits, indices):
    """Share of transitions whose edge sample, taken on the ctle output at phase after bit n, equals bit n.

    The edge slicers see no dfe and no threshold, so each sample is the sign of the linear superposition.
    """
    indices = np.asarray(indices)
    bits = np.asarray(bits)
    levels = prbs_levels(ctle_pulse, phase, bits, (0.0, 0.0), indices)
    moved = bits[indices] != bits[indices + 1]
    if not moved.any():
        raise ModelError("no transitions among the bits")
    return float(np.mean((levels[moved] > 0) == (bits[indices][moved] == 1)))


def _zero(x, y, a, b):
    return x[a] + (x[b] - x[a]) * (0 - y[a]) / (y[b] - y[a])


def choose(pulses, tap1_weights, tap2_weights, offset, duty_spacing):
    """The model's own choice: for each CTLE code the DFE codes of its widest eye, held fixed while the phase
    moves; the code with the widest margin wins, at the centre of its fixed-code eye."""
    best = None
    for code, pulse in sorted(pulses.items()):
        _, tap_codes, taps = best_phase(pulse, tap1_weights, tap2_weights)
        opening = horizontal_opening(pulse, taps, offset, duty_spacing)
        opening.code, opening.tap_codes = code, tap_codes
        if best is None or (opening.margin_ui, opening.eye) > (best.margin_ui, best.eye):
            best = opening
    return best
