import numpy as np
import pytest

from abateslicer import lane, measure, model, prbs

UI = lane.UI
VDD = 1.2


def pulse():
    t = np.arange(0, 12e-9, 5e-12)
    return model.Pulse(t, 0.3 * np.exp(-((t - 3e-9) / 0.6e-9) ** 2))


def test_pad_offset_finds_a_known_baseline_shift():
    bits = prbs.prbs7(120)
    t = np.arange(0, 90e-9, 10e-12)
    clean = model.superpose(pulse(), bits, 1e-9, t)
    assert lane.pad_offset(t, clean, pulse(), bits, 1e-9, 50e-9) == pytest.approx(0.0, abs=1e-6)
    assert lane.pad_offset(t, clean - 0.19, pulse(), bits, 1e-9, 50e-9) == pytest.approx(-0.19, abs=1e-4)
    assert lane.pad_offset(t, clean + 0.03, pulse(), bits, 1e-9, 50e-9) == pytest.approx(0.03, abs=1e-4)


def ramp_steps(t, times, levels, edge=50e-12):
    """A waveform that starts at 0 and moves to levels[k] at times[k] with linear edges."""
    points_t, points_v = [t[0]], [0.0]
    for when, level in zip(times, levels):
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [points_v[-1], level]
    return np.interp(t, points_t, points_v)


def demux_table(bits, stop=320e-9):
    """Demux outputs holding bits in the logic's order, changing midway between word_clk edges."""
    t = np.arange(0, stop, 20e-12)
    edges = np.arange(10e-9, stop - 5e-9, 6.4e-9)
    order = ["qdo0", "qde0", "qdo1", "qde1", "qdo2", "qde2", "qdo3", "qde3"]
    table = {"time": t}
    word_levels = [VDD * ((k + 1) % 2) for k in range(edges.size)]
    table["v(word_clk)"] = ramp_steps(t, edges, word_levels)
    for position, name in enumerate(order):
        levels = [VDD * bits[8 * k + position] for k in range(edges.size)]
        table[f"v({name})"] = ramp_steps(t, edges - 3.2e-9, levels)
    return table, edges


def test_received_stream_follows_the_logic_order():
    bits = prbs.prbs7(500)
    table, edges = demux_table(bits)
    found, received = lane.received_stream(table, VDD)
    assert np.allclose(found, edges, atol=1e-12)
    errors, offset = measure.compare_bits(received[16:16 + 256], bits, 100)
    assert (errors, offset) == (0, 16)


def test_received_stream_catches_swapped_halves():
    bits = prbs.prbs7(500)
    table, _ = demux_table(bits)
    for bit in range(4):
        table[f"v(qde{bit})"], table[f"v(qdo{bit})"] = table[f"v(qdo{bit})"], table[f"v(qde{bit})"]
    _, received = lane.received_stream(table, VDD)
    errors, _ = measure.compare_bits(received[16:16 + 256], bits, 100)
    assert errors > 50


def stopped_lane(stop=300e-9):
    t = np.arange(0, stop, 50e-12)
    quiet = np.zeros_like(t)
    table = {"time": t, "pad": quiet, "even": quiet, "odd": quiet, "clk": quiet, "clkb": VDD + quiet,
             "supply": 1e-3 + quiet, "v(word_clk)": quiet}
    for name in ["qde", "qdo"]:
        for bit in range(4):
            table[f"v({name}{bit})"] = quiet
    for net in ["dep", "dop", "xdmde.r", "xdmdo.r", "xdmde.x", "xdmde.y", "xdmdo.x", "xdmdo.y", "clk_div2", "clk_div4"]:
        table[f"v(xlane.{net})"] = quiet
    return table


def test_a_stopped_lane_prints_every_figure_as_a_failure():
    bits = prbs.prbs7(360)
    figures = lane.Figures()
    lane.lane_figures(stopped_lane(), VDD, bits, 3e-9, pulse(), (0.0, 0.0), pulse(), figures)
    values = figures.values
    assert values["errors"] == lane.COUNTED_BITS and values["bits"] == lane.COUNTED_BITS
    assert values["eye_mv"] < 0
    assert values["duty_error_pct"] == 50
    assert values["dcc_settling_ns"] == pytest.approx(1e9 * (300e-9 - lane.EN_TIME), rel=1e-3)
    assert values["word_setup_ps"] == 0 and values["retime_hold_ps"] == 0
    assert values["energy_pj_per_bit"] == pytest.approx(1.2e-3 * UI * 1e12, rel=1e-6)
    for name in ["eye_model_mv", "eye_error_pct", "pad_offset_mv", "latency_bits"]:
        assert name in values


def test_a_lane_table_without_its_columns_fails():
    table = stopped_lane()
    del table["v(word_clk)"]
    with pytest.raises(KeyError):
        lane.lane_figures(table, VDD, prbs.prbs7(360), 3e-9, pulse(), (0.0, 0.0), pulse(), lane.Figures())


def test_a_clock_that_stops_midway_never_settles():
    table = stopped_lane()
    t = table["time"]
    running = t < 100e-9
    phase = (t / (2 * UI)) % 1.0
    table["clk"] = np.where(running & (phase < 0.5), VDD, 0.0)
    table["clkb"] = np.where(running & (phase >= 0.5), VDD, 0.0)
    figures = lane.Figures()
    lane.lane_figures(table, VDD, prbs.prbs7(360), 3e-9, pulse(), (0.0, 0.0), pulse(), figures)
    assert figures["dcc_settling_ns"] == pytest.approx(1e9 * (300e-9 - lane.EN_TIME), rel=1e-3)
    assert figures["duty_error_pct"] == 50


def test_a_lane_that_ngspice_could_not_finish_still_prints_failing_figures():
    figures = lane.Figures()
    lane.failed_lane(VDD, figures)
    assert figures["errors"] == lane.COUNTED_BITS and figures["eye_mv"] < 0 and figures["word_hold_ps"] == 0
