import numpy as np
import pytest

from abateslicer import ngspice, pi_carry, pi_sweep
from abateslicer.measure import MeasureError

VDD = 1.2
PERIOD = pi_carry.PERIOD
EDGE = 20e-12
STEP = 5e-12


# stimulus

def sources(text):
    """Each source's (times, levels), a static one as a single point."""
    found, name, words = {}, None, []
    for line in text.splitlines() + ["end"]:
        if line.startswith("+"):
            words += line[1:].replace(")", " ").split()
            continue
        if name:
            values = [float(word) for word in words]
            found[name] = (np.array(values[0::2]), np.array(values[1::2]))
            name = None
        head = line.split()
        if head and head[0].startswith(("vpid", "vpie")):
            name = head[0]
            words = [] if head[-1] == "pwl(" else ["0", head[-1]]
    return found


def codes_at(found, prefix, times):
    """The binary code on one interpolator's Gray pins at each of times."""
    levels = [np.interp(times, *found[f"v{prefix}{bit}"]) > VDD / 2 for bit in range(pi_sweep.BITS)]
    codes = []
    for index in range(len(times)):
        value = sum(int(levels[bit][index]) << bit for bit in range(pi_sweep.BITS))
        binary = 0
        while value:
            binary ^= value
            value >>= 1
        codes.append(binary)
    return codes


def test_changes_slide_a_step_against_the_bench_clock_and_each_direction_covers_the_period():
    changes = pi_carry.change_times()
    assert changes.size == 128
    assert changes[0] == pytest.approx(pi_sweep.SETTLING)
    assert np.diff(changes) == pytest.approx(np.full(127, 4 * PERIOD + 12.5e-12))
    offsets_ps = 1e12 * np.mod(changes - pi_sweep.CLOCK_START, PERIOD)
    assert np.diff(offsets_ps)[:79] == pytest.approx(np.full(79, 12.5), abs=1e-3)
    for direction in (0, 1):
        spread = np.sort(np.mod(offsets_ps[direction::2] - offsets_ps[direction], 1600.0))
        assert spread == pytest.approx(25.0 * np.arange(64), abs=1e-3)


@pytest.mark.parametrize("carry", pi_carry.CARRIES)
def test_both_codes_toggle_across_their_carries_one_pin_a_change(carry):
    text = pi_carry.stimulus(VDD, 0.45, carry)
    found = sources(text)
    changes = pi_carry.change_times()
    held = np.concatenate(([changes[0] - 1e-9], changes + pi_sweep.CODE_EDGE + 1e-9))
    for prefix, offset in (("pid", 0), ("pie", 32)):
        low, high = (carry + offset) % 128, (carry + offset + 1) % 128
        assert codes_at(found, prefix, held) == [low, high] * 64 + [low]

        # a pin that moves has a corner at the start of every change, and exactly one pin moves
        moving = [bit for bit in range(pi_sweep.BITS) if found[f"v{prefix}{bit}"][0].size > 1]
        assert len(moving) == 1
        times = found[f"v{prefix}{moving[0]}"][0]
        assert times[1::2] == pytest.approx(changes, abs=1e-15)
        assert times[2::2] == pytest.approx(changes + pi_sweep.CODE_EDGE, abs=1e-15)

    stop = pi_carry.stop_time()
    assert f".tran 5p {stop:.10g} 0 1.5e-11" in text
    assert "ven en 0 pwl(0 0 5e-09 0" in text and "en_dcc" not in text


def test_carries_bring_every_carry_to_each_interpolator():
    for offset in (0, 32):
        assert sorted((carry + offset) % 128 for carry in pi_carry.CARRIES) == [31, 63, 95, 127]


def test_carry_outside_the_codes_is_refused():
    with pytest.raises(ValueError):
        pi_carry.stimulus(VDD, 0.45, 128)


# measures on rise times

def bench_rises(count, start=1e-9):
    return start + PERIOD * np.arange(count)


def test_change_read_from_rises_that_jump_to_the_new_phase():
    references = bench_rises(40)
    phases = np.where(np.arange(40) < 12, 500e-12, 512.5e-12)
    rises = references + phases
    change = references[10] + 900e-12
    delays, errors, latencies = pi_carry.change_readings(rises, phases, [change], references[20])
    assert delays == pytest.approx([400e-12])
    assert errors == pytest.approx([0.0], abs=1e-18)
    assert latencies == pytest.approx([(rises[12] - change) / PERIOD])


def test_rise_between_the_phases_or_astray_is_an_error():
    references = bench_rises(40)
    phases = np.where(np.arange(40) < 12, 500e-12, 512.5e-12)
    phases[12] = 506.25e-12
    phases[15] = 540e-12
    rises = references + phases
    change = references[10] + 900e-12
    _, errors, latencies = pi_carry.change_readings(rises, phases, [change], references[20])
    assert errors == pytest.approx([27.5e-12])
    assert latencies == pytest.approx([(rises[13] - change) / PERIOD])


def test_phases_wrap_across_the_bench_clock_rise():
    references = bench_rises(40)
    rises = references + np.where(np.arange(40) < 12, 1595e-12, 1607.5e-12)
    phases = pi_carry.rise_phases(rises, references)
    assert phases[11] == pytest.approx(1595e-12)
    assert phases[12] == pytest.approx(7.5e-12)
    change = references[10] + 200e-12
    _, errors, latencies = pi_carry.change_readings(rises, phases, [change], references[20])
    assert errors == pytest.approx([0.0], abs=1e-15)
    assert latencies == pytest.approx([(rises[12] - change) / PERIOD])


def test_windows_end_at_the_next_change():
    references = bench_rises(60)
    phases = np.full(60, 500e-12)
    phases[12:30] = 512.5e-12
    rises = references + phases
    changes = [references[10] + 900e-12, references[25] + 900e-12]
    delays, errors, latencies = pi_carry.change_readings(rises, phases, changes, references[45])
    assert delays == pytest.approx([400e-12, 387.5e-12])
    assert errors == pytest.approx([0.0, 0.0], abs=1e-18)
    assert latencies == pytest.approx([(rises[12] - changes[0]) / PERIOD, (rises[30] - changes[1]) / PERIOD])


def test_change_that_does_not_move_the_clock_raises():
    references = bench_rises(40)
    phases = np.full(40, 500e-12)
    with pytest.raises(MeasureError):
        pi_carry.change_readings(references + phases, phases, [references[10] + 900e-12], references[20])


def test_window_without_a_rise_raises():
    references = bench_rises(40)
    phases = np.full(40, 500e-12)
    rises = (references + phases)[:11]
    with pytest.raises(MeasureError):
        pi_carry.change_readings(rises, phases[:11], [references[10] + 900e-12], references[20])
    with pytest.raises(MeasureError):
        pi_carry.change_readings(rises[5:], phases[5:], [references[2]], references[20])


def test_rise_before_the_bench_clock_raises():
    with pytest.raises(MeasureError):
        pi_carry.rise_phases([0.5e-9, 2e-9], bench_rises(5))
    with pytest.raises(MeasureError):
        pi_carry.rise_phases([], bench_rises(5))


def test_lost_and_extra_edges_are_counted():
    rises = bench_rises(30)
    assert pi_carry.odd_edges(rises, rises[0], rises[-1]) == 0
    assert pi_carry.odd_edges(np.delete(rises, 10), rises[0], rises[-1]) == 1
    assert pi_carry.odd_edges(np.sort(np.append(rises, rises[10] + 0.3 * PERIOD)), rises[0], rises[-1]) == 1
    assert pi_carry.odd_edges(rises[:20], rises[0], rises[-1]) == 1
    with pytest.raises(MeasureError):
        pi_carry.odd_edges(rises, rises[-1] + PERIOD, rises[-1] + 2 * PERIOD)


# a whole deck on a made-up waveform

DATA_PS = (640.0, 652.5)
EDGE_PS = (1040.0, 1052.5)
SHORT_HIGH = 300e-12


def square(grid, rises, falls):
    edges = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = 0.0
    times, values = [grid[0]], [level]
    for t, target in edges:
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def clock_rises(references, changes, phases_ps, lag):
    """Each bench period takes the phase of the code in effect lag before its start."""
    applied = np.searchsorted(changes, references - lag, side="right") % 2
    return references + 1e-12 * np.array(phases_ps)[applied]


def write_deck(folder, lost=None, short=None):
    stop = pi_carry.stop_time()
    grid = np.arange(0.0, stop + STEP / 2, STEP)
    references = pi_sweep.CLOCK_START + PERIOD * np.arange(int(stop / PERIOD) + 1)
    ck = 0.8 * square(grid, references, references + 0.45 * PERIOD) - 0.4
    changes = pi_carry.change_times()
    columns = {"ck": ck, "v(en)": np.full(grid.size, VDD)}
    for name, phases_ps in (("clk", DATA_PS), ("eclk", EDGE_PS)):
        rises = clock_rises(references, changes, phases_ps, PERIOD)
        rises = rises[rises < stop - 2 * EDGE]
        falls = rises + PERIOD / 2
        if name == "eclk" and lost is not None:
            rises, falls = np.delete(rises, lost), np.delete(falls, lost)
        if name == "clk" and short is not None:
            falls[short] = rises[short] + SHORT_HIGH
        columns[f"v({name})"] = VDD * square(grid, rises, falls[falls < stop - 2 * EDGE])
        columns[f"v({name}b)"] = VDD - columns[f"v({name})"]
    names = pi_carry.COLUMNS
    table = np.column_stack([grid] + [columns[name] for name in names[1:]])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / pi_carry.WAVEFORMS).write_text("\n".join(lines) + "\n")
    return references, changes


def expected_latencies(references, changes, phases_ps):
    rises = clock_rises(references, changes, phases_ps, PERIOD)
    first = np.searchsorted(references, changes + PERIOD, side="left")
    return (rises[first] - changes) / PERIOD


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    references, changes = write_deck(folder, lost=302, short=200)
    return pi_carry.deck_readings(folder, VDD, 63), references, changes


def test_deck_reads_delays_latencies_and_no_error(deck):
    readings, references, changes = deck
    assert readings["data"]["carry"] == 63
    assert readings["edge"]["carry"] == 95
    for name, phases_ps in (("data", DATA_PS), ("edge", EDGE_PS)):
        delays, errors, latencies = readings[name]["changes"]
        assert errors == pytest.approx(np.zeros(128), abs=0.01e-12)
        assert latencies == pytest.approx(expected_latencies(references, changes, phases_ps), abs=1e-4)
    delays_ps = 1e12 * readings["data"]["changes"][0]
    assert delays_ps.min() >= 0.0 and delays_ps.max() < 1600.0
    assert np.sort(np.mod(delays_ps[0::2] - delays_ps[0], 1600.0)) == pytest.approx(25.0 * np.arange(64), abs=0.01)


def test_deck_finds_the_short_pulse_and_the_lost_edge(deck):
    readings, _, _ = deck
    assert readings["data"]["pulse"] == pytest.approx(SHORT_HIGH, abs=0.01e-12)
    # a step down shortens the low time by a step
    assert readings["edge"]["pulse"] == pytest.approx(PERIOD / 2 - 12.5e-12, abs=0.01e-12)
    assert readings["data"]["odd"] == 0
    assert readings["edge"]["odd"] == 1


def test_figures_over_decks(deck):
    readings, _, _ = deck
    values, worst = pi_carry.figures([readings])
    assert values["data_phase_error_max_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["data_pulse_min_ps"] == pytest.approx(300.0, abs=0.01)
    assert values["edge_pulse_min_ps"] == pytest.approx(787.5, abs=0.01)
    assert values["lost_edges"] == 1
    assert 1.0 < values["latency_min_periods"] < values["latency_max_periods"] < 3.0

    # a made-up error on one change of the edge interpolator
    errors = readings["edge"]["changes"][1].copy()
    errors[7] = 20e-12
    edited = {"data": readings["data"], "edge": dict(readings["edge"])}
    edited["edge"]["changes"] = (readings["edge"]["changes"][0], errors, readings["edge"]["changes"][2])
    values, worst = pi_carry.figures([edited])
    assert values["edge_phase_error_max_ps"] == pytest.approx(20.0)
    assert worst[:3] == ("edge", "95/96", "down")
    assert values["phase_error_worst_interpolator"] == 1
    assert values["phase_error_worst_carry"] == 95
    assert values["phase_error_worst_direction"] == -1
    assert values["worst_delay_ps"] == pytest.approx(1e12 * readings["edge"]["changes"][0][7])

    table = pi_carry.table_text(pi_carry.change_rows([edited])).splitlines()
    assert table[0].split() == ["interpolator", "carry", "direction", "delay_ps", "error_ps", "latency_periods"]
    assert len(table) == 1 + 2 * 128
    assert table[1 + 128 + 7].split()[:3] == ["edge", "95/96", "down"]


def test_deck_without_waveforms_or_cut_short_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pi_carry.deck_readings(tmp_path, VDD, 31)
    names = pi_carry.COLUMNS
    rows = [" " + " ".join(names)] + [" " + " ".join(["1e-9"] + ["0"] * (len(names) - 1)),
                                      " " + " ".join(["2e-9"] + ["0"] * (len(names) - 1))]
    (tmp_path / pi_carry.WAVEFORMS).write_text("\n".join(rows) + "\n")
    with pytest.raises(ngspice.SimulationError):
        pi_carry.deck_readings(tmp_path, VDD, 31)


def test_figures_of_no_decks_raise():
    with pytest.raises(MeasureError):
        pi_carry.figures([])
