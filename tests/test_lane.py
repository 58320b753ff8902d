import numpy as np
import pytest

from abateslicer import characterise, lane, measure, model, placement, prbs

UI = lane.UI
VDD = 1.2


def pulse():
    t = np.arange(0, 12e-9, 5e-12)
    return model.Pulse(t, 0.3 * np.exp(-((t - 3e-9) / 0.6e-9) ** 2))


def summer(gain=1.25, limit=0.27):
    v = np.arange(-0.45, 0.4501, 4e-3)
    return model.Transfer(v, limit * np.tanh(gain * v / limit))


class StubTable:
    """The two things that lane_figures asks of a cursor table: a pulse and the tap weights."""

    def __init__(self, taps):
        self.tap1_v, self.tap2_v = [taps[0]], [taps[1]]

    def pulse(self, code):
        return pulse()


def trained(phase, taps=(0.0, 0.0), transfer=None, centre=None):
    centre = phase if centre is None else centre
    placed = placement.Placement(0.3e-9, 17, 49, phase, phase + UI / 2, phase - centre)
    opening = model.Opening(-1, centre, taps, (-1, -1), 0.2, centre - 0.3 * UI, centre + 0.3 * UI, 0.2)
    codes = {"ctle": 0, "tap1": 0, "tap2": 0}
    return characterise.Trained(StubTable(taps), codes, opening, placed, pulse(), pulse(), transfer or summer())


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
    for name in ["qde", "qdo", "qxe", "qxo"]:
        for bit in range(4):
            table[f"v({name}{bit})"] = quiet
    for net in ["dep", "dop", "xdmde.r", "xdmdo.r", "xdmde.x", "xdmde.y", "xdmdo.x", "xdmdo.y", "clk_div2", "clk_div4"]:
        table[f"v(xlane.{net})"] = quiet
    return table


def test_a_stopped_lane_prints_every_figure_as_a_failure():
    bits = prbs.prbs7(360)
    figures = lane.Figures()
    lane.lane_figures(stopped_lane(), VDD, bits, trained(3e-9), figures)
    values = figures.values
    assert values["errors"] == lane.COUNTED_BITS and values["bits"] == lane.COUNTED_BITS
    assert values["eye_mv"] < 0
    assert values["duty_error_pct"] == 50
    assert values["dcc_settling_ns"] == pytest.approx(1e9 * (300e-9 - lane.EN_TIME), rel=1e-3)
    assert values["word_setup_ps"] == 0 and values["retime_hold_ps"] == 0
    assert values["energy_pj_per_bit"] == pytest.approx(1.2e-3 * UI * 1e12, rel=1e-6)
    assert values["edge_early_share_pct"] == 0 and values["edge_steady_agreement_pct"] == 0
    for name in ["eye_model_mv", "eye_model_linear_mv", "eye_error_pct", "pad_offset_mv", "latency_bits",
                 "edge_early_share_model_pct", "phase_error_ps", "pi_data_code"]:
        assert name in values


def test_a_lane_table_without_its_columns_fails():
    table = stopped_lane()
    del table["v(word_clk)"]
    with pytest.raises(KeyError):
        lane.lane_figures(table, VDD, prbs.prbs7(360), trained(3e-9), lane.Figures())


def test_a_clock_that_stops_midway_never_settles():
    table = stopped_lane()
    t = table["time"]
    running = t < 100e-9
    phase = (t / (2 * UI)) % 1.0
    table["clk"] = np.where(running & (phase < 0.5), VDD, 0.0)
    table["clkb"] = np.where(running & (phase >= 0.5), VDD, 0.0)
    figures = lane.Figures()
    lane.lane_figures(table, VDD, prbs.prbs7(360), trained(3e-9), figures)
    assert figures["dcc_settling_ns"] == pytest.approx(1e9 * (300e-9 - lane.EN_TIME), rel=1e-3)
    assert figures["duty_error_pct"] == 50


def running_lane(bits, phase, levels_of, stop=300e-9):
    """A lane table whose slicer clocks sample every bit at phase and whose slicer inputs hold levels_of(index)
    there, even bits on clk."""
    table = stopped_lane(stop)
    t = np.round(np.arange(0, stop, 10e-12), 15)
    table = {name: np.interp(t, table["time"], values) for name, values in table.items()}
    table["time"] = t
    rises = lane.TX_START + phase + UI * np.arange(int((stop - lane.TX_START - phase) / UI) - 1)
    for half, clock, first in (("even", "clk", 0), ("odd", "clkb", 1)):
        own = rises[first::2]
        edges = np.concatenate([[0.0]] + [[r - 10e-12, r + 10e-12, r + UI - 10e-12, r + UI + 10e-12] for r in own])
        levels = np.concatenate([[0.0]] + [[0.0, VDD, VDD, 0.0] for _ in own])
        table[clock] = np.interp(t, edges, levels)
        index = np.round((own - lane.TX_START - phase) / UI).astype(int)
        inside = (index >= 16) & (index < len(bits) - 4)
        table[half] = np.interp(t, own[inside], levels_of(index[inside]))
    return table


def test_the_model_eye_of_a_lane_run_carries_the_summer_compression():
    bits = prbs.prbs7(360)
    phase, taps, transfer = 3e-9, (0.05, 0.0), summer()
    table = running_lane(bits, phase, lambda index: model.prbs_levels(pulse(), phase, bits, taps, index, transfer))
    figures = lane.Figures()
    lane.lane_figures(table, VDD, bits, trained(phase, taps, transfer), figures)
    assert figures["sample_phase_even_ps"] == pytest.approx(3000.0, abs=0.01)
    assert figures["eye_error_pct"] == pytest.approx(0.0, abs=1e-3)

    index = np.arange(64, 320)
    linear = measure.eye_opening(model.prbs_levels(pulse(), phase, bits, taps, index), bits[index])
    assert figures["eye_model_linear_mv"] == pytest.approx(1e3 * linear, rel=0.02)
    assert figures["eye_model_linear_mv"] > 1.1 * figures["eye_model_mv"]


def test_a_lane_that_ngspice_could_not_finish_still_prints_failing_figures():
    figures = lane.Figures()
    lane.failed_lane(VDD, figures)
    assert figures["errors"] == lane.COUNTED_BITS and figures["eye_mv"] < 0 and figures["word_hold_ps"] == 0


class RecordingContext:
    def __init__(self, vdd, duty):
        self.vdd, self.duty = vdd, duty


CODES = {"ctle": 12, "tap1": 7, "tap2": 6, "thr": 14, "trim_de": -1, "trim_do": 0, "trim_ee": 2, "trim_eo": 0,
         "trim_xe": 0, "trim_xo": -3, "pi_data": 77, "pi_edge": 109}
PLACEMENT = placement.Placement(0.5e-9, 77, 109, 6.4e-9, 6.8e-9, 3e-12)


def clock_duty(text):
    """High fraction of the positive bench clock side in a stimulus, from its crossings of the common mode."""
    block = text.split("vckp ckpe 0 pwl(")[1].split(")")[0]
    values = np.array([float(word) for word in block.replace("+", " ").split()]).reshape(-1, 2)
    t, v = values[:, 0], values[:, 1]
    rises = measure.crossings(t, v, 0.8, "rise")
    falls = measure.crossings(t, v, 0.8, "fall")
    falls = falls[falls > rises[0]]
    return rises[0], np.mean(falls[:8] - rises[:8]) / (2 * UI)


def test_the_bench_clock_keeps_its_duty_and_seeded_phase():
    for duty in (0.45, 0.55):
        text = lane.lane_stimulus(RecordingContext(1.2, duty), CODES, PLACEMENT, prbs.prbs7(40), 30e-9)
        first, found = clock_duty(text)
        assert found == pytest.approx(duty, abs=1e-3)
        assert first == pytest.approx(lane.FIRST_RISE + PLACEMENT.clock_phase, abs=1e-13)


def test_codes_and_enables_of_the_lane_follow_the_supply_of_the_point():
    text = lane.lane_stimulus(RecordingContext(1.14, 0.5), CODES, PLACEMENT, prbs.prbs7(40), 30e-9)
    levels = [float(line.split()[-1]) for line in text.splitlines()
              if line.startswith(("vctle", "vtap", "vthr", "vtr", "vpid", "vpie"))]
    assert len(levels) == 4 + 6 + 5 + 5 + 6 * 7 + 2 * 7 and set(levels) == {0.0, 1.14}
    pid = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("vpid")}
    assert sum(1 << bit for bit in range(7) if pid[f"vpid{bit}"] > 0) == lane.stimulus.gray(77)
    for source in ("ven en", "vrstb rstb"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        assert line.endswith(" 1.14)")


def test_the_nearest_carry_and_the_side_reached_first():
    assert lane.nearest_carry(56) == (63, 63)
    assert lane.nearest_carry(70) == (63, 64)
    assert lane.nearest_carry(3) == (127, 0)
    assert lane.nearest_carry(120) == (127, 127)


def test_carry_steps_walk_to_the_carry_and_cross_it_every_word():
    steps = lane.carry_steps(PLACEMENT, 30e-9, 400e-9, 400e-12)
    codes = [code for _, code in steps]
    assert codes[0] == 77
    assert codes[1:6] == [76, 75, 74, 73, 72]
    assert set(codes[codes.index(64):]) == {63, 64}
    assert all(after != before for before, after in zip(codes, codes[1:]))
    times = np.array([time for time, _ in steps[1:]])
    assert np.all(np.diff(times) > 0.9 * 16 * UI) and np.all(np.diff(times) < 1.1 * 16 * UI)

    # each change comes the delay (and its offset) after a clk rise on the line through the placed code
    for index, ((time, _), (_, before)) in enumerate(zip(steps[1:], steps)):
        rise = lane.TX_START + PLACEMENT.sample_phase + 12.5e-12 * (before - 77)
        delay = (time - rise) % 1.6e-9
        expected = 400e-12 + lane.CARRY_DELAY_OFFSETS[index % len(lane.CARRY_DELAY_OFFSETS)]
        assert delay == pytest.approx(expected, abs=1e-15)


def test_a_stepped_code_reaches_its_bits_at_each_step():
    steps = [(0.0, 5), (50e-9, 6), (100e-9, 127)]
    text = lane.stimulus.stepped_code("pi_data", steps, 1.2)
    # Gray code: 5 is 0000111, 6 is 0000101 and 127 is 1000000
    for bit, levels in ((0, (1, 1, 0)), (1, (1, 0, 0)), (6, (0, 0, 1))):
        block = text.split(f"vpid{bit} pid{bit} 0 pwl(")[1].split(")")[0]
        values = np.array([float(word) for word in block.replace("+", " ").split()]).reshape(-1, 2)
        found = np.interp([25e-9, 75e-9, 150e-9], values[:, 0], values[:, 1])
        assert np.allclose(found, 1.2 * np.array(levels))


def test_edges_align_on_steady_pairs_and_give_the_early_share():
    bits = prbs.prbs7(400)
    rng = np.random.default_rng(3)
    offset = 37
    before, after = bits[offset:offset + 256], bits[offset + 1:offset + 257]
    stream = np.where(rng.random(256) < 0.7, before, after)
    agreement, found = lane.align_edges(stream, bits)
    assert (agreement, found) == (1.0, offset)
    moved = before != after
    share = np.mean(stream[moved] == before[moved])
    assert 0.6 < share < 0.8


def test_the_model_early_share_follows_the_edge_phase():
    bits = prbs.prbs7(300)
    index = np.arange(64, 192)
    crossing = 3e-9 + UI / 2
    assert model.early_share(pulse(), crossing - 150e-12, bits, index) > 0.9
    assert model.early_share(pulse(), crossing + 150e-12, bits, index) < 0.1


def test_a_clock_that_starts_after_en_settles_from_en():
    coarse = stopped_lane()
    t = np.round(np.arange(0, 300e-9, 5e-12), 15)
    table = {name: np.interp(t, coarse["time"], values) for name, values in coarse.items()}
    table["time"] = t
    start = 20e-9
    phase = np.round(((t - start) / (2 * UI)) % 1.0, 6)
    running = t >= start
    table["clk"] = np.where(running & (phase < 0.5), VDD, 0.0)
    table["clkb"] = np.where(running & (phase >= 0.5), VDD, 0.0)
    figures = lane.Figures()
    lane.lane_figures(table, VDD, prbs.prbs7(360), trained(3e-9), figures)
    assert figures["duty_error_pct"] < 1
    assert 1e9 * (start - lane.EN_TIME) < figures["dcc_settling_ns"] < 1e9 * (start - lane.EN_TIME) + 4


def test_a_stepped_run_drives_the_data_code_from_its_steps_alone():
    steps = [(0.0, 76), (60e-9, 77), (111.2e-9, 78)]
    text = lane.lane_stimulus(RecordingContext(1.2, 0.45), CODES, PLACEMENT, prbs.prbs7(40), 30e-9, steps)
    assert text.count("vpid0 ") == 1 and "vpid0 pid0 0 pwl(" in text
    assert text.count("vpie0 ") == 1
