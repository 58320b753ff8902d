"""Bench sources of the lane decks: transmitter, clock and static codes."""

import numpy as np

UI = 800e-12
EDGE = 100e-12
TX_SWING = 0.4
CLOCK_SWING = 0.2
CLOCK_COMMON_MODE = 0.8

WIDTHS = {"ctle": 4, "tap1": 6, "tap2": 5, "thr": 5, "pi_data": 7, "pi_edge": 7}
PORTS = {"ctle": "ctle{}", "tap1": "tap1_{}", "tap2": "tap2_{}", "thr": "thr{}", "pi_data": "pid{}",
         "pi_edge": "pie{}"}
# the interpolators take their codes in Gray code, so that neighbouring codes differ in one pin
GRAY = {"pi_data", "pi_edge"}
TRIMS = {"trim_de": "trde{}", "trim_do": "trdo{}", "trim_ee": "tree{}", "trim_eo": "treo{}",
         "trim_xe": "trxe{}", "trim_xo": "trxo{}"}


def pwl(name, node, points):
    """A PWL voltage source from (time, volts) pairs, folded onto continuation lines."""
    pairs = [f"{t:.6g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def transmitter(bits, start, swing=TX_SWING, edge=EDGE):
    """EMF of the positive side: zero until start, then +/-swing a bit, with linear edges."""
    levels = swing * (2 * np.asarray(bits) - 1)
    points = [(0.0, 0.0), (start, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        boundary = start + index * UI
        if level != previous:
            points.append((boundary + edge, level))
        previous = level
        points.append((boundary + UI, level))
    return points


def pulse(start, swing=TX_SWING, edge=EDGE):
    """A single one-UI pulse from zero, shaped as one bit of transmitter()."""
    return [(0.0, 0.0), (start, 0.0), (start + edge, swing), (start + UI, swing),
            (start + UI + edge, 0.0)]


def clock(first_rise, stop, duty=0.5, swing=CLOCK_SWING, edge=EDGE):
    """Positive side of the bench clock: low until first_rise (crossing), then the half-rate clock."""
    period = 2 * UI
    low, high = CLOCK_COMMON_MODE - swing, CLOCK_COMMON_MODE + swing
    points = [(0.0, low)]
    rise = first_rise
    while rise < stop:
        fall = rise + duty * period
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, low)]
        rise += period
    return points


def mirror(points, about):
    return [(t, 2 * about - v) for t, v in points]


def bit_levels(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def gray(value):
    """The Gray code of value: neighbouring values differ in one bit."""
    if value < 0:
        raise ValueError(f"code {value} is negative")
    return value ^ (value >> 1)


def pin_levels(name, value):
    """The levels of a code's pins, bit 0 first: the code itself, or its Gray code for an interpolator."""
    return bit_levels(gray(value) if name in GRAY else value, WIDTHS[name])


def sign_magnitude(value):
    """A 7-bit signed trim: bit 6 is the sign, bits 5 to 0 the magnitude."""
    if not -63 <= value <= 63:
        raise ValueError(f"trim {value} is outside +/-63")
    return bit_levels(abs(value), 6) + [1 if value < 0 else 0]


def stepped_code(name, steps, vdd, edge=50e-12):
    """PWL sources on the bits of one code that take each (time, code) of steps in turn, with linear edges."""
    width = WIDTHS[name]
    lines = []
    for bit in range(width):
        levels = [vdd * pin_levels(name, code)[bit] for _, code in steps]
        points = [(0.0, levels[0])]
        for (time, _), before, after in zip(steps[1:], levels, levels[1:]):
            points += [(time, before), (time + edge, after)]
        lines.append(pwl(f"v{PORTS[name].format(bit)}", PORTS[name].format(bit), points).rstrip())
    return "\n".join(lines) + "\n"


def code_sources(codes, vdd, stepped=(), supply=None):
    """Static CMOS levels on every code port of rx_lane, except the codes named in stepped; with supply, a one
    follows that node through a 0 V source, so the pins ramp with the supply."""

    def source(port, level):
        if supply is not None:
            return f"v{port} {port} {supply if level else 0} 0"
        return f"v{port} {port} 0 {vdd * level:g}"

    lines = []
    for name, width in WIDTHS.items():
        if name in stepped:
            continue
        for bit, level in enumerate(pin_levels(name, codes[name])):
            lines.append(source(PORTS[name].format(bit), level))
    for name, port in TRIMS.items():
        for bit, level in enumerate(sign_magnitude(codes[name])):
            lines.append(source(port.format(bit), level))
    return "\n".join(lines) + "\n"
