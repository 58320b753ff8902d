import numpy as np
import pytest

from abateslicer import pi_sweep, placement

UI = placement.UI


def test_the_bench_clock_phase_is_seeded_by_the_run_and_stays_within_a_period():
    phases = {placement.bench_clock_phase(channel, corner) for channel in ("long", "short") for corner in ("tt", "ss")}
    assert len(phases) == 4 and all(0 <= phase < 2 * UI for phase in phases)
    assert placement.bench_clock_phase("long", "tt") == placement.bench_clock_phase("long", "tt")


def test_placement_takes_the_code_nearest_the_centre_modulo_one_ui():
    phases = 1.3e-9 + 12.5e-12 * np.arange(pi_sweep.CODES)
    clock_phase, centre = 0.41e-9, 6.3e-9
    placed = placement.place(dict(enumerate(phases)), clock_phase, centre)
    instants = placement.FIRST_RISE + clock_phase + phases - placement.TX_START
    distances = np.abs((instants - centre + UI / 2) % UI - UI / 2)
    assert distances[placed.data_code] == pytest.approx(distances.min())
    assert abs(placed.phase_error) <= 6.25e-12 + 1e-15
    assert placed.edge_code == (placed.data_code + 32) % 128
    assert placed.edge_phase - placed.sample_phase == pytest.approx(UI / 2, abs=1e-15)
    assert placed.sample_phase == pytest.approx(centre + placed.phase_error)


STEP = placement.STEP


def delays_with(integral_error, twin_offset=0.0):
    """Delays of a line of one step a code bent by a periodic integral error, the upper half moved by
    twin_offset against the lower."""
    codes = np.arange(pi_sweep.CODES)
    values = 0.77e-9 + STEP * codes + integral_error * np.sin(2 * np.pi * codes / 48) + twin_offset * (codes >= 64)
    return dict(enumerate(values))


class Sweeps:
    """Stands in for the interpolator decks: the delays of a table, and a record of every run."""

    def __init__(self, monkeypatch, table):
        self.runs = []
        self.table = table
        monkeypatch.setattr(placement, "sweep", self.sweep)
        monkeypatch.setattr(placement.pi_sweep, "collect",
                            lambda jobs, vdd: ({placement.ANCHOR_CODE: table[placement.ANCHOR_CODE]},
                                               {placement.ANCHOR_CODE: 0.1}, []))

    def sweep(self, context, runs, delays, duties):
        for run in runs:
            self.runs.append(run)
            for code in run:
                delays.setdefault(code, self.table[code])
                duties.setdefault(code, 0.1)


class Context:
    vdd = 1.2


@pytest.mark.parametrize("integral_error, twin_offset", [(15e-12, 0.0), (15e-12, 2.5e-12), (15e-12, -2.5e-12),
                                                         (60e-12, 1e-12)])
def test_placements_find_the_codes_that_the_whole_table_gives(monkeypatch, integral_error, twin_offset):
    table = delays_with(integral_error, twin_offset)
    for clock_phase, centre in [(0.92e-9, 6.41e-9), (1.37e-9, 0.98e-9), (0.05e-9, 3.3e-9), (1.55e-9, 7.99e-9)]:
        sweeps = Sweeps(monkeypatch, table)
        placed, delays, _ = placement.placements(Context(), None, {"long": (clock_phase, centre)})
        assert placed["long"] == placement.place(table, clock_phase, centre)
        assert len(delays) < 64
        assert all(run == pi_sweep.successive(run[0], len(run)) for run in sweeps.runs)


def test_a_prediction_far_off_widens_its_window_until_the_nearest_code_lies_inside(monkeypatch):
    for shift in (80e-12, -80e-12):
        table = delays_with(15e-12)
        table[placement.ANCHOR_CODE] += shift
        sweeps = Sweeps(monkeypatch, table)
        placed, delays, _ = placement.placements(Context(), None, {"long": (0.05e-9, 3.3e-9)})
        assert placed["long"] == placement.place(table, 0.05e-9, 3.3e-9)
        assert len(sweeps.runs) > 3


def test_both_channels_are_placed_from_one_anchor(monkeypatch):
    table = delays_with(15e-12)
    Sweeps(monkeypatch, table)
    targets = {"long": (0.92e-9, 6.41e-9), "short": (1.37e-9, 0.98e-9)}
    placed, _, _ = placement.placements(Context(), None, targets)
    for channel, target in targets.items():
        assert placed[channel] == placement.place(table, *target)


def test_the_predicted_code_is_the_lower_of_two_twins_on_the_line():
    for anchor, centre in [(0.77e-9, 6.4e-9), (1.0e-9, 0.1e-9), (0.59e-9, 3.0e-9)]:
        code = placement.predicted(anchor, 0.3e-9, centre)
        assert 0 <= code < 64
        line = {code: anchor + STEP * code for code in range(128)}
        assert placement.nearest(line, 0.3e-9, centre)[1] == pytest.approx(
            placement.nearest({code: line[code]}, 0.3e-9, centre)[1])


def test_a_window_is_widened_on_the_side_where_its_nearest_code_lies_at_the_edge():
    window = pi_sweep.successive(125, 7)
    assert placement.widening(125, window) == pi_sweep.successive(118, 7)
    assert placement.widening(3, window) == pi_sweep.successive(4, 7)
    assert placement.widening(0, window) is None


def test_without_its_edge_code_a_placement_has_no_edge_phase(monkeypatch):
    table = delays_with(15e-12)
    sweeps = Sweeps(monkeypatch, table)
    placed, delays, _ = placement.placements(Context(), None, {"short": (1.37e-9, 0.98e-9)}, edges=False)
    whole = placement.place(table, 1.37e-9, 0.98e-9)
    assert (placed["short"].data_code, placed["short"].edge_code) == (whole.data_code, whole.edge_code)
    assert np.isnan(placed["short"].edge_phase) and all(len(run) > 1 for run in sweeps.runs)
