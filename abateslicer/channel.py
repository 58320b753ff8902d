"""RLGC ladder models of the lane's two channels, with their S21 and pulse response.

Each side of the pair is a 50 ohm single-ended line to ground, uncoupled from the other, so the
differential S21 with 100 ohm terminations equals the single-ended S21 computed here.

Per unit length the line has

    Z(f) = R_dc + R_s sqrt(f) + j w L        R_s sqrt(f) ~ sum_k R_k || j w L_k
    Y(f) = G_d f + j w C                     G_d f ~ sum_k (R_k + 1 / j w C_k)^-1

with Z0 = sqrt(L / C) = 50 ohm. Both sums are fitted on fixed corner frequencies f_k with
non-negative weights, so each pair and branch is a passive element and the ladder is causal.
A segment of length l loses about (R / 2 Z0 + G Z0 / 2) l nepers, which sets R_s and G_d from
the loss split at 625 MHz in the segment table. R_dc is not scaled. One loss scale per segment multiplies both terms and is
solved so that |S21| at 625 MHz is exactly the channel's loss.

The ladder holds only a small part of the delay: L and C are scaled down together, so Z0 stays
50 ohm while R(f) and G(f) keep their totals, and an ideal lossless line carries the rest of the
delay behind it. The ladder's loss is then large against its own reactance, so its return loss is
poorer than that of the line with its whole delay.
"""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m abateslicer.channel"

Z0 = 50.0
NYQUIST = 625e6
COUPLING = 100e-9
FIT_BAND = (10e6, 10e9)
SKIN_CORNERS = np.geomspace(3e6, 30e9, 6)
DIELECTRIC_CORNERS = np.geomspace(5e6, 20e9, 6)
NEPER = 20 / math.log(10)
DIGITS = 6
# at the default rel=1 the lossless line's breakpoints stop the long channel with a time step too small
TLINE_REL = 10


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    length: float           # m
    delay: float            # s/m
    dc_resistance: float    # ohm/m
    skin_loss: float        # dB at 625 MHz before scaling
    dielectric_loss: float  # dB at 625 MHz before scaling
    ladder_delay: float     # s kept in the lumped ladder
    sections: int

    def skin_coefficient(self):
        """R_s in ohm/m/sqrt(Hz)."""
        return 2 * Z0 * self.skin_loss / NEPER / (self.length * math.sqrt(NYQUIST))

    def dielectric_coefficient(self):
        """G_d in S/m/Hz."""
        return 2 * self.dielectric_loss / NEPER / (Z0 * self.length * NYQUIST)


TRACE = Segment("trace", length=0.05, delay=6.7e-9, dc_resistance=5.0, skin_loss=1.5,
                dielectric_loss=1.5, ladder_delay=40e-12, sections=16)
CABLE = Segment("cable", length=1.0, delay=5.0e-9, dc_resistance=0.2, skin_loss=9.0,
                dielectric_loss=2.0, ladder_delay=60e-12, sections=56)

CHANNELS = {
    "short": {"segments": (TRACE,), "loss": 3.0},
    "long": {"segments": (TRACE, CABLE), "loss": 14.0},
}


# foster fit

def corner_basis(frequency, corners):
    """Real part of one R || L pair (or R-C branch admittance) of unit weight at each corner."""
    ratio = np.asarray(frequency)[:, None] / corners[None, :]
    return ratio**2 / (1 + ratio**2)


def fit_weights(target, corners, points=301):
    """Non-negative weights of corner_basis that follow target(f) over FIT_BAND in relative error."""
    frequency = np.geomspace(*FIT_BAND, points)
    wanted = target(frequency)
    weights, _ = nnls(corner_basis(frequency, corners) / wanted[:, None], np.ones_like(frequency))
    return weights


SKIN_WEIGHTS = fit_weights(np.sqrt, SKIN_CORNERS)
DIELECTRIC_WEIGHTS = fit_weights(lambda frequency: frequency, DIELECTRIC_CORNERS)


# circuit stages

@dataclass(frozen=True)
class Series:
    """Branches in series along the signal path: ("r", R), ("l", L), ("c", C), ("rl", R, L) in parallel."""
    branches: tuple


@dataclass(frozen=True)
class Shunt:
    """Branches from the node to ground: ("c", C), ("rc", R, C) in series."""
    branches: tuple


@dataclass(frozen=True)
class Line:
    impedance: float
    delay: float


def rounded(value):
    return float(f"{value:.{DIGITS - 1}e}")


def ladder(segment, scale):
    """Stages of one segment: a pi ladder of equal sections, then the lossless line."""
    count = segment.sections
    keep = segment.ladder_delay / (segment.delay * segment.length)
    inductance = rounded(Z0 * segment.delay * segment.length * keep / count)
    capacitance = rounded(segment.delay / Z0 * segment.length * keep / count)

    skin = segment.skin_coefficient() * SKIN_WEIGHTS * segment.length * scale / count
    series = [("r", rounded(segment.dc_resistance * segment.length / count)), ("l", inductance)]
    for resistance, corner in zip(skin, SKIN_CORNERS):
        if resistance > 0:
            series.append(("rl", rounded(resistance), rounded(resistance / (2 * math.pi * corner))))

    conductance = segment.dielectric_coefficient() * DIELECTRIC_WEIGHTS * segment.length * scale / count
    shunt = [("c", capacitance)]
    for value, corner in zip(conductance, DIELECTRIC_CORNERS):
        if value > 0:
            shunt.append(("rc", rounded(1 / value), rounded(value / (2 * math.pi * corner))))

    # the end nodes of a pi ladder carry half a section's shunt
    half = []
    for branch in shunt:
        if branch[0] == "c":
            half.append(("c", branch[1] / 2))
        else:
            half.append(("rc", branch[1] * 2, branch[2] / 2))

    stages = [Shunt(tuple(half))]
    for index in range(count):
        stages.append(Series(tuple(series)))
        stages.append(Shunt(tuple(half if index == count - 1 else shunt)))
    stages.append(Line(Z0, rounded(segment.delay * segment.length - segment.ladder_delay)))
    return stages


def channel_stages(name, scales):
    stages = []
    for segment in CHANNELS[name]["segments"]:
        stages += ladder(segment, scales[segment.name])
    stages.append(Series((("c", COUPLING),)))
    return stages


# network

def impedance(branch, omega):
    kind = branch[0]
    if kind == "r":
        return np.full_like(omega, branch[1], dtype=complex)
    if kind == "l":
        return 1j * omega * branch[1]
    if kind == "c":
        return 1 / (1j * omega * branch[1])
    if kind == "rl":
        resistance, reactance = branch[1], 1j * omega * branch[2]
        return resistance * reactance / (resistance + reactance)
    raise ChannelError(f"no series branch of kind {kind!r}")


def admittance(branch, omega):
    kind = branch[0]
    if kind == "c":
        return 1j * omega * branch[1]
    if kind == "rc":
        return 1 / (branch[1] + 1 / (1j * omega * branch[2]))
    raise ChannelError(f"no shunt branch of kind {kind!r}")


def abcd(stages, frequency):
    """ABCD parameters of the cascade divided by a common factor, and the log of that factor.

    The factor is taken out stage by stage because a long lossy ladder overflows far above
    its band otherwise.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.size == 0 or np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ChannelError("frequencies must be finite and above zero")
    omega = 2 * np.pi * frequency
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)
    log_factor = np.zeros_like(omega)
    for stage in stages:
        if isinstance(stage, Series):
            z = sum(impedance(branch, omega) for branch in stage.branches)
            a, b, c, d = a, a * z + b, c, c * z + d
        elif isinstance(stage, Shunt):
            y = sum(admittance(branch, omega) for branch in stage.branches)
            a, b, c, d = a + b * y, b, c + d * y, d
        elif isinstance(stage, Line):
            cos, sin = np.cos(omega * stage.delay), np.sin(omega * stage.delay)
            a, b, c, d = (a * cos + b * 1j * sin / stage.impedance, a * 1j * stage.impedance * sin + b * cos,
                          c * cos + d * 1j * sin / stage.impedance, c * 1j * stage.impedance * sin + d * cos)
        else:
            raise ChannelError(f"unknown stage {stage!r}")
        size = np.maximum.reduce([np.abs(a), np.abs(b) / Z0, np.abs(c) * Z0, np.abs(d)])
        a, b, c, d = a / size, b / size, c / size, d / size
        log_factor += np.log(size)
    return a, b, c, d, log_factor


def s21(stages, frequency):
    """S21 between 50 ohm source and load."""
    a, b, c, d, log_factor = abcd(stages, frequency)
    return 2 / (a + b / Z0 + c * Z0 + d) * np.exp(-log_factor)


def loss_db(stages, frequency=NYQUIST):
    return -20 * np.log10(np.abs(s21(stages, frequency)))


def trapezoid_spectrum(frequency, amplitude, width, edge):
    """Fourier transform of a pulse starting at t = 0 with linear edges, width at half amplitude."""
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-1j * np.pi * frequency * (width + edge)))


def pulse_response(stages, amplitude=1.0, width=800e-12, edge=100e-12, step=5e-12, period=1e-6):
    """Load voltage for a pulse incident from the 50 ohm source, amplitude as into a matched load.

    The response is periodic in period, so period must exceed the settling of the channel.
    """
    if not (0 < edge <= width and 0 < step <= edge / 4 and period >= 10 * width):
        raise ChannelError("need 0 < edge <= width, step <= edge / 4 and period >= 10 widths")
    count = int(round(period / step))
    frequency = np.fft.rfftfreq(count, step)
    # dc taken just above zero, where a coupled channel gives about 0 and a dc-coupled one its dc gain
    frequency[0] = frequency[1] * 1e-9
    spectrum = s21(stages, frequency) * trapezoid_spectrum(frequency, amplitude, width, edge)
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum, count) / step


# loss scale

def solve_scales():
    """Loss scale of each segment: the trace sets the short channel, the cable then sets the long one."""
    scales = {}
    for name in ("short", "long"):
        segments = CHANNELS[name]["segments"]
        free = segments[-1].name

        def error(scale):
            trial = dict(scales, **{free: scale})
            return loss_db(channel_stages(name, trial))[0] - CHANNELS[name]["loss"]

        scales[free] = brentq(error, 0.05, 20.0, xtol=1e-12, maxiter=200)
    return scales


# netlist

def number(value):
    return repr(float(value))


def segment_netlist(subckt, stages):
    lines = [f".subckt {subckt} in out"]
    node = "in"
    count = sum(isinstance(stage, Series) for stage in stages)
    section = 0
    for stage in stages:
        if isinstance(stage, Shunt):
            for k, branch in enumerate(stage.branches):
                if branch[0] == "c":
                    lines.append(f"cy{section}_{k} {node} 0 {number(branch[1])}")
                else:
                    inner = f"d{section}_{k}"
                    lines.append(f"ry{section}_{k} {node} {inner} {number(branch[1])}")
                    lines.append(f"cy{section}_{k} {inner} 0 {number(branch[2])}")
        elif isinstance(stage, Series):
            section += 1
            start = node
            end = "ladder" if section == count else f"n{section}"
            for k, branch in enumerate(stage.branches):
                last = k == len(stage.branches) - 1
                after = end if last else f"s{section}_{k}"
                if branch[0] == "r":
                    lines.append(f"rz{section}_{k} {start} {after} {number(branch[1])}")
                elif branch[0] == "l":
                    lines.append(f"lz{section}_{k} {start} {after} {number(branch[1])}")
                elif branch[0] == "rl":
                    lines.append(f"rz{section}_{k} {start} {after} {number(branch[1])}")
                    lines.append(f"lz{section}_{k} {start} {after} {number(branch[2])}")
                else:
                    raise ChannelError(f"no netlist form for series branch {branch!r}")
                start = after
            node = end
        elif isinstance(stage, Line):
            lines.append(f"t1 {node} 0 out 0 z0={number(stage.impedance)} td={number(stage.delay)} "
                         f"rel={TLINE_REL}")
            node = "out"
    if node != "out":
        raise ChannelError(f"{subckt} does not end in a line")
    lines.append(f".ends {subckt}")
    return lines


def netlist(name, scales):
    """SPICE text of channel_<name> with ports inp inn outp outn."""
    subckt = f"channel_{name}"
    spec = CHANNELS[name]
    segments = spec["segments"]
    total = channel_stages(name, scales)
    lines = [
        f"* {subckt}: generated by `{COMMAND}`, do not edit",
        f"* {' + '.join(f'{s.length:g} m {s.name}' for s in segments)}, "
        f"{spec['loss']:.1f} dB at 625 MHz ({loss_db(total)[0]:.4f} dB from the element values)",
        f"* per side a 50 ohm line to ground, with the {COUPLING * 1e9:g} nF coupling capacitor at the receiver end",
    ]
    for segment in segments:
        lines.append(
            f"* {segment.name}: {segment.delay * 1e9:g} ns/m, {segment.dc_resistance:g} ohm/m at dc, "
            f"{segment.skin_loss:g} dB skin and {segment.dielectric_loss:g} dB dielectric loss at 625 MHz "
            f"times {scales[segment.name]:.6f}, {segment.sections} sections holding "
            f"{segment.ladder_delay * 1e12:g} ps")
    lines.append("")
    for segment in segments:
        lines += segment_netlist(f"{subckt}_{segment.name}", ladder(segment, scales[segment.name]))
        lines.append("")

    lines.append(f".subckt {subckt} inp inn outp outn")
    for side in ("p", "n"):
        node = f"in{side}"
        for segment in segments:
            after = f"{segment.name}{side}"
            lines.append(f"x{segment.name}{side} {node} {after} {subckt}_{segment.name}")
            node = after
        lines.append(f"ccouple{side} {node} out{side} {number(COUPLING)}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


# plot

def plot_loss(path, scales):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(10e6, 5e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, style in (("short", "-"), ("long", "--")):
        gain = 20 * np.log10(np.abs(s21(channel_stages(name, scales), frequency)))
        axes.semilogx(frequency / 1e9, gain, style, color="black", label=f"{name} channel")
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.text(NYQUIST / 1e9 * 1.05, -75, "625 MHz", color="grey")
    axes.set_xlim(0.01, 5)
    axes.set_ylim(-80, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT, help="tree to write channels/ and doc/img/ into")
    arguments = parser.parse_args()
    scales = solve_scales()
    for name in CHANNELS:
        path = arguments.root / "channels" / f"channel_{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(name, scales))
        print(f"{path}: {loss_db(channel_stages(name, scales))[0]:.4f} dB at 625 MHz")
    plot_loss(arguments.root / "doc" / "img" / "channel_loss.png", scales)
    for segment in CHANNELS["long"]["segments"]:
        print(f"{segment.name} loss scale = {scales[segment.name]:.6f}")


if __name__ == "__main__":
    main()
