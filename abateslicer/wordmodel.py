"""The lane model stepped one 16-bit word at a time, for the logic to train on."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abateslicer import model, prbs

UI = model.UI
WORD_BITS = 16
SLICERS = ("de", "do", "ee", "eo")
TRIM_MAX = 63
CODE_KEYS = ("ctle", "tap1", "tap2", "thr", "trim_de", "trim_do", "trim_ee", "trim_eo", "cal")
CODE_RANGES = {"ctle": (0, 15), "tap1": (0, 63), "tap2": (0, 31), "thr": (0, 31), "cal": (0, 1),
               **{f"trim_{slicer}": (-TRIM_MAX, TRIM_MAX) for slicer in SLICERS}}
GRID_S = 10e-12
# the margin's budget: the residual-offset limit, and the 2% duty-error limit as the full even-odd spacing
OFFSET_BUDGET_V = 12e-3
DUTY_SPACING_S = 0.02 * 2 * UI


class TableError(ValueError):
    pass


@dataclass
class CornerTable:
    """Block figures of one corner and one channel, in volts and seconds."""

    corner: str
    channel: str
    phase_s: float
    grid_s: float
    responses_v: dict
    tap1_v: np.ndarray
    tap2_v: np.ndarray
    thr_codes: np.ndarray
    thr_v: np.ndarray
    trim_step_v: float
    duty_spacing_s: float = DUTY_SPACING_S

    def __post_init__(self):
        self.responses_v = {int(code): np.asarray(v, dtype=float) for code, v in self.responses_v.items()}
        self.tap1_v = np.asarray(self.tap1_v, dtype=float)
        self.tap2_v = np.asarray(self.tap2_v, dtype=float)
        self.thr_codes = np.asarray(self.thr_codes, dtype=float)
        self.thr_v = np.asarray(self.thr_v, dtype=float)
        if sorted(self.responses_v) != list(range(16)):
            raise TableError("a table needs the response of every CTLE code, 0 to 15")
        lengths = {v.size for v in self.responses_v.values()}
        if len(lengths) != 1 or lengths.pop() < 4 * UI / self.grid_s:
            raise TableError("responses of unequal or too short length")
        if self.tap1_v.shape != (64,) or self.tap2_v.shape != (32,):
            raise TableError("tap weights need 64 and 32 codes")
        if self.thr_codes.size < 2 or self.thr_codes[0] != 0 or self.thr_codes.shape != self.thr_v.shape or np.any(np.diff(self.thr_codes) <= 0):
            raise TableError("threshold levels need increasing codes from 0, one level each")
        numbers = [self.phase_s, self.grid_s, self.trim_step_v, self.duty_spacing_s, *self.tap1_v, *self.tap2_v,
                   *self.thr_v, *np.concatenate(list(self.responses_v.values()))]
        if not np.all(np.isfinite(numbers)) or self.grid_s <= 0 or self.trim_step_v <= 0:
            raise TableError("a table holds numbers that are not finite, or a step that is not positive")

    def pulse(self, code):
        v = self.responses_v[code]
        return model.Pulse(np.arange(v.size) * self.grid_s, v)

    def cursors(self, code, phase_s=None):
        """h[k] at the sampling instant, from every earlier UI of the record to its last whole UI."""
        phase = self.phase_s if phase_s is None else phase_s
        pulse = self.pulse(code)
        return pulse.cursors(phase, int(np.floor((pulse.t[-1] - phase) / UI)))

    def threshold_v(self, code):
        return float(np.interp(code, self.thr_codes, self.thr_v))


def make_table(corner, channel, phase_s, pulses, tap1_v, tap2_v, thr_codes, thr_v, trim_step_v,
               duty_spacing_s=DUTY_SPACING_S, record_s=24e-9):
    """A table from model.Pulse responses on ngspice's own time steps, resampled onto a 10 ps grid."""
    grid = np.arange(0.0, record_s, GRID_S)
    responses = {code: pulse.at(grid) for code, pulse in pulses.items()}
    return CornerTable(corner, channel, phase_s, GRID_S, responses, tap1_v, tap2_v, thr_codes, thr_v,
                       trim_step_v, duty_spacing_s)


def write_table(table, path, note=""):
    data = {
        "note": note,
        "corner": table.corner,
        "channel": table.channel,
        "phase_ps": round(1e12 * table.phase_s, 3),
        "grid_ps": round(1e12 * table.grid_s, 6),
        "tap1_mv": [round(1e3 * v, 4) for v in table.tap1_v],
        "tap2_mv": [round(1e3 * v, 4) for v in table.tap2_v],
        "thr_codes": [int(code) for code in table.thr_codes],
        "thr_mv": [round(1e3 * v, 4) for v in table.thr_v],
        "trim_step_mv": round(1e3 * table.trim_step_v, 5),
        "duty_spacing_ps": round(1e12 * table.duty_spacing_s, 3),
        "responses_mv": {str(code): [round(1e3 * x, 3) for x in v] for code, v in table.responses_v.items()},
    }
    Path(path).write_text(json.dumps(data, indent=0) + "\n")


def read_table(path):
    try:
        data = json.loads(Path(path).read_text())
        return CornerTable(
            corner=str(data["corner"]), channel=str(data["channel"]), phase_s=1e-12 * data["phase_ps"],
            grid_s=1e-12 * data["grid_ps"],
            responses_v={int(code): 1e-3 * np.asarray(v, dtype=float) for code, v in data["responses_mv"].items()},
            tap1_v=1e-3 * np.asarray(data["tap1_mv"], dtype=float),
            tap2_v=1e-3 * np.asarray(data["tap2_mv"], dtype=float),
            thr_codes=np.asarray(data["thr_codes"], dtype=float), thr_v=1e-3 * np.asarray(data["thr_mv"], dtype=float),
            trim_step_v=1e-3 * float(data["trim_step_mv"]), duty_spacing_s=1e-12 * float(data["duty_spacing_ps"]))
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None


def check_codes(codes):
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise TableError(f"codes lack {', '.join(missing)}")
    for key, (low, high) in CODE_RANGES.items():
        value = codes[key]
        if int(value) != value or not low <= value <= high:
            raise TableError(f"code {key} = {value} is outside {low} to {high}")


def trim_v(table, trim):
    """Threshold added by a signed trim code; a positive code raises the threshold."""
    return table.trim_step_v * trim


class WordModel:
    """One channel at one corner stepped a word at a time.

    Each bit's slicer input is the superposition of the current CTLE code's cursors over the sent PRBS7 bits,
    less the current tap weights times the model's own earlier data decisions, plus the slicer's offset less
    its trim and seeded noise of its own.
    """

    def __init__(self, table, seed=1, noise_v=1e-3, offsets_v=None, ctle_offset_v=None, tap_offset_v=None,
                 bits=None):
        self.table = table
        self.noise_v = noise_v
        self.random = np.random.default_rng(seed)
        self.offsets_v = {slicer: 0.0 for slicer in SLICERS} | dict(offsets_v or {})
        self.ctle_offset_v = {slicer: 0.0 for slicer in SLICERS} | dict(ctle_offset_v or {})
        self.tap_offset_v = {slicer: 0.0 for slicer in SLICERS} | dict(tap_offset_v or {})
        self.period = prbs.prbs7(127) if bits is None else np.asarray(bits, dtype=int)
        self.cursors = {code: table.cursors(code) for code in range(16)}
        self.isi_by_code = {}
        self.sent = []
        # as if the bits before the first word had been decided right
        self.decisions = [int(self.period[-2]), int(self.period[-1])]
        self.words = 0

    def offset_v(self, slicer, codes):
        """Input-referred offset: the corner's own threshold at code 0, then what a test adds, fixed or moving
        with the CTLE and tap-1 codes."""
        return (-self.table.thr_v[0] + self.offsets_v[slicer] + self.ctle_offset_v[slicer] * codes["ctle"]
                + self.tap_offset_v[slicer] * codes["tap1"])

    def residual_offsets(self, codes):
        """Each slicer's input-referred offset less its trim, at these codes."""
        return {slicer: self.offset_v(slicer, codes) - trim_v(self.table, codes[f"trim_{slicer}"])
                for slicer in SLICERS}

    def symbols(self, first, count):
        """+/-1 for sent bits first .. first + count - 1 of the repeating sequence."""
        index = np.arange(first, first + count) % self.period.size
        return 2.0 * self.period[index] - 1.0

    def isi(self, ctle):
        """Slicer input before the taps for each bit of one period of the sequence, at this CTLE code.

        Bit n sees h[k] times the symbol sent k UI before it; the sequence repeats, so one period serves every
        word.
        """
        if ctle not in self.isi_by_code:
            k, h = self.cursors[ctle]
            history = self.symbols(-int(k[-1]), self.period.size + int(k[-1] - k[0]))
            self.isi_by_code[ctle] = np.lib.stride_tricks.sliding_window_view(history, k.size) @ h[::-1]
        return self.isi_by_code[ctle]

    def step(self, codes):
        """Data and error decisions of the next word, bit 0 first received."""
        check_codes(codes)
        table = self.table
        first = self.words * WORD_BITS
        positions = (first + np.arange(WORD_BITS)) % self.period.size
        isi = np.zeros(WORD_BITS) if codes["cal"] else self.isi(codes["ctle"])[positions]
        weight1 = table.tap1_v[codes["tap1"]]
        weight2 = table.tap2_v[codes["tap2"]]
        dlev = table.threshold_v(codes["thr"]) - table.thr_v[0]
        level = self.residual_offsets(codes)

        # even word positions go to the odd half
        data_level = [level["do"], level["de"]]
        error_level = [level["eo"] - dlev, level["ee"] - dlev]
        noise = self.random.normal(0.0, self.noise_v, (2, WORD_BITS)).tolist()
        data = np.zeros(WORD_BITS, dtype=int)
        error = np.zeros(WORD_BITS, dtype=int)
        previous = self.decisions
        for n, signal in enumerate(isi.tolist()):
            y = signal - weight1 * (2 * previous[-1] - 1) - weight2 * (2 * previous[-2] - 1)
            data[n] = y + noise[0][n] + data_level[n % 2] > 0
            error[n] = y + noise[1][n] + error_level[n % 2] > 0
            previous = [previous[-1], int(data[n])]
        self.decisions = previous
        self.sent.extend(self.period[positions].tolist())
        self.words += 1
        return data, error


def capture_ports(bits):
    """The two captures of a word as demux port values: {'qde': q3..q0, 'qdo': q3..q0}, earlier first."""
    bits = np.asarray(bits, dtype=int)
    if bits.shape != (WORD_BITS,) or np.any((bits != 0) & (bits != 1)):
        raise TableError("a word is 16 bits of 0 or 1")
    captures = []
    for half in (bits[:8], bits[8:]):
        odd = sum(int(half[2 * q]) << q for q in range(4))
        even = sum(int(half[2 * q + 1]) << q for q in range(4))
        captures.append({"qde": even, "qdo": odd})
    return captures


def tap_weights(table, codes):
    return table.tap1_v[codes["tap1"]], table.tap2_v[codes["tap2"]]


def trained_opening(table, codes, offset_v=OFFSET_BUDGET_V):
    """Eye centre and timing margin with every code held at its trained value while only the phase moves."""
    return model.horizontal_opening(table.pulse(codes["ctle"]), tap_weights(table, codes), offset_v,
                                    table.duty_spacing_s)


def trained_margin(table, codes, offset_v=OFFSET_BUDGET_V):
    return trained_opening(table, codes, offset_v).margin_ui
