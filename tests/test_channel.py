import math

import numpy as np
import pytest

from abateslicer import channel, ngspice
from abateslicer.channel import ChannelError, Line, Series, Shunt

BUILD = ngspice.ROOT / "build" / "channel"
BAND = np.geomspace(10e6, 5e9, 200)


@pytest.fixture(scope="module")
def scales():
    return channel.solve_scales()


def half_crossings(time, value, level):
    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return time[rising + 1], time[falling + 1]


# network with known answers

def test_empty_cascade_passes_everything():
    assert np.allclose(channel.s21([], [1e6, 1e9]), 1.0)


def test_series_and_shunt_resistance():
    series = [Series((("r", 50.0),))]
    assert np.allclose(channel.s21(series, 1e9), 2 / 3)
    # the capacitor is a short at 1 GHz, leaving 25 ohm across the load
    shunt = [Shunt((("rc", 25.0, 1.0),))]
    assert np.allclose(channel.s21(shunt, 1e9), 0.5)


def test_line_is_a_pure_delay():
    frequency = np.array([100e6, 1e9, 3e9])
    expected = np.exp(-2j * np.pi * frequency * 1e-9)
    assert np.allclose(channel.s21([Line(50.0, 1e-9)], frequency), expected)


def test_coupling_capacitor_blocks_dc_only():
    stage = [Series((("c", channel.COUPLING),))]
    assert abs(channel.s21(stage, 1.0)[0]) < 1e-3
    assert abs(channel.s21(stage, 625e6)[0]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("frequency", [[0.0], [-1e9], [np.nan], []])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ChannelError):
        channel.s21([], frequency)


def test_unknown_branch_fails():
    with pytest.raises(ChannelError):
        channel.s21([Series((("x", 1.0),))], 1e9)
    with pytest.raises(ChannelError):
        channel.s21([Shunt((("l", 1e-9),))], 1e9)


# pulse response with known answers

@pytest.mark.parametrize("stages, gain", [([Line(50.0, 1e-9)], 1.0), ([Line(50.0, 1e-9), Series((("r", 50.0),))], 2 / 3)])
def test_pulse_through_known_cascade(stages, gain):
    time, value = channel.pulse_response(stages, amplitude=0.4, width=800e-12, edge=100e-12, step=5e-12,
                                         period=100e-9)
    rising, falling = half_crossings(time, value, 0.2 * gain)
    assert rising == pytest.approx([1.05e-9], abs=5e-12)
    assert falling == pytest.approx([1.85e-9], abs=5e-12)
    assert np.interp(1.45e-9, time, value) == pytest.approx(0.4 * gain, rel=1e-3)
    assert np.interp(1.025e-9, time, value) == pytest.approx(0.1 * gain, rel=0.02)
    assert np.max(np.abs(value[time < 0.95e-9])) < 1e-3


def test_trapezoid_area():
    assert channel.trapezoid_spectrum(np.array([0.0]), 0.4, 800e-12, 100e-12)[0] == pytest.approx(0.32e-9)


@pytest.mark.parametrize("arguments", [dict(edge=0.0), dict(edge=1e-9), dict(step=50e-12), dict(period=1e-9)])
def test_bad_pulse_fails(arguments):
    with pytest.raises(ChannelError):
        channel.pulse_response([], **arguments)


# model

def test_foster_fits_follow_sqrt_and_linear():
    frequency = np.geomspace(*channel.FIT_BAND, 100)
    skin = channel.corner_basis(frequency, channel.SKIN_CORNERS) @ channel.SKIN_WEIGHTS
    dielectric = channel.corner_basis(frequency, channel.DIELECTRIC_CORNERS) @ channel.DIELECTRIC_WEIGHTS
    assert np.max(np.abs(skin / np.sqrt(frequency) - 1)) < 0.02
    assert np.max(np.abs(dielectric / frequency - 1)) < 0.02


@pytest.mark.parametrize("segment", [channel.TRACE, channel.CABLE], ids=lambda segment: segment.name)
def test_ladder_impedance_and_delay(segment, scales):
    stages = channel.ladder(segment, scales[segment.name])
    series = [stage for stage in stages if isinstance(stage, Series)]
    inductance = sum(branch[1] for stage in series for branch in stage.branches if branch[0] == "l")
    capacitance = sum(branch[1] for stage in stages if isinstance(stage, Shunt)
                      for branch in stage.branches if branch[0] == "c")
    assert math.sqrt(inductance / capacitance) == pytest.approx(50.0, rel=1e-4)
    assert math.sqrt(inductance * capacitance) == pytest.approx(segment.ladder_delay, rel=1e-4)
    assert stages[-1].delay + segment.ladder_delay == pytest.approx(segment.length * segment.delay, rel=1e-4)


@pytest.mark.parametrize("segment", [channel.TRACE, channel.CABLE], ids=lambda segment: segment.name)
def test_ladder_matches_its_distributed_line_to_5ghz(segment, scales):
    stages = channel.ladder(segment, scales[segment.name])[:-1]
    sections = [stage for stage in stages if isinstance(stage, Series)]
    omega = 2 * np.pi * BAND
    impedance = len(sections) * sum(channel.impedance(branch, omega) for branch in sections[0].branches)
    admittance = len(sections) * sum(channel.admittance(branch, omega) for branch in stages[2].branches)
    gamma, characteristic = np.sqrt(impedance * admittance), np.sqrt(impedance / admittance)
    a = d = np.cosh(gamma)
    b, c = characteristic * np.sinh(gamma), np.sinh(gamma) / characteristic
    distributed = 2 / (a + b / 50 + c * 50 + d)
    assert np.max(np.abs(channel.s21(stages, BAND) / distributed - 1)) < 0.015


@pytest.mark.parametrize("name, loss", [("short", 3.0), ("long", 14.0)])
def test_loss_at_nyquist(name, loss, scales):
    assert channel.loss_db(channel.channel_stages(name, scales))[0] == pytest.approx(loss, abs=0.05)


@pytest.mark.parametrize("name", ["short", "long"])
def test_committed_netlist_is_current(name, scales):
    path = ngspice.ROOT / "channels" / f"channel_{name}.spice"
    assert path.read_text() == channel.netlist(name, scales)


@pytest.mark.parametrize("name, stop", [("short", 10e-9), ("long", 30e-9)])
def test_spice_pulse_matches_fft(name, stop, scales):
    deck = f"""channel_{name} pulse response
.include {ngspice.ROOT / "channels" / f"channel_{name}.spice"}
vp sourcep 0 pulse(0 0.8 0 100p 100p 700p 1)
vn sourcen 0 pulse(0 -0.8 0 100p 100p 700p 1)
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xchannel inp inn outp outn channel_{name}
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 20p
let out = v(outp) - v(outn)
wrdata pulse.txt out
.endc
.end
"""
    folder = BUILD / f"test_pulse_{name}"
    ngspice.run(deck, folder, "pulse")
    table = ngspice.read_table(folder / "pulse.txt", ["time", "out"])
    time, value = channel.pulse_response(channel.channel_stages(name, scales), amplitude=0.8)
    expected = np.interp(table["time"], time, value)
    peak = np.max(np.abs(value))
    assert table["time"][-1] == pytest.approx(stop)
    assert np.max(np.abs(table["out"] - expected)) < 0.02 * peak


def test_loss_plot(tmp_path, scales):
    path = tmp_path / "loss.png"
    channel.plot_loss(path, scales)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (600, 400)
    assert len(data) < 60_000
