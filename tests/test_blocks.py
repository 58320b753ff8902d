import numpy as np
import pytest

from abateslicer import blocks, measure, model
from abateslicer.context import Figures
from abateslicer.ngspice import SimulationError

VDD = 1.2


def transfer_table(path, ctle_gain=0.8, cubic=0.3, gain=1.25, limit=0.27):
    pad = np.round(np.arange(-0.6, 0.6001, 0.01), 6)
    ctle = ctle_gain * (pad - cubic * pad ** 3)
    write_table(path, {"pad": pad, "ctle": ctle, "out": limit * np.tanh(gain * ctle / limit)})


def test_front_end_transfer_gives_each_stage_its_compression(tmp_path):
    transfer_table(tmp_path / "transfer.txt")
    figures = Figures()
    summer_transfer = blocks.front_end_transfer(FakeContext(tmp_path), figures)
    assert figures["ctle_compression_pct"] == pytest.approx(100 * 0.3 * 0.4 ** 2, abs=0.05)
    summer_input = 0.8 * (0.4 - 0.3 * 0.4 ** 3)
    expected = 100 * (1 - 0.27 * np.tanh(1.25 * summer_input / 0.27) / (1.25 * summer_input))
    assert figures["summer_compression_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["summer_gain"] == pytest.approx(1.25, rel=2e-3)
    assert figures["summer_limit_mv"] == pytest.approx(270 * np.tanh(1.25 * 0.8 * (0.6 - 0.3 * 0.6 ** 3) / 0.27),
                                                       abs=0.1)
    assert model.compressed_v(0.27, summer_transfer) == pytest.approx(0.27 * np.tanh(1.0), rel=2e-3)

    # the stages swapped in the table give the other stage the compression
    transfer_table(tmp_path / "transfer.txt", cubic=-0.3)
    assert blocks.front_end_transfer(FakeContext(tmp_path), figures) is not None
    assert figures["ctle_compression_pct"] == pytest.approx(-100 * 0.3 * 0.4 ** 2, abs=0.05)


def test_a_missing_or_garbled_transfer_fails(tmp_path):
    (tmp_path / "transfer.txt").write_text("pad ctle\n0 0\n0.1 0.08\n")
    with pytest.raises(SimulationError):
        blocks.front_end_transfer(FakeContext(tmp_path), Figures())
    transfer_table(tmp_path / "transfer.txt", gain=-1.25)
    with pytest.raises(SimulationError):
        blocks.front_end_transfer(FakeContext(tmp_path), Figures())
    (tmp_path / "transfer.txt").unlink()
    with pytest.raises(SimulationError):
        blocks.front_end_transfer(FakeContext(tmp_path), Figures())


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15g}" for x in row) for row in rows) + "\n")


def threshold_table(path, level, rate=1.5e-3 / 1.6e-9):
    """A ramp of rate V/s past level, sampled by a 625 MHz clock, q high from the first edge above level."""
    t = np.arange(0, 200e-9, 10e-12)
    clock = VDD * ((t % 1.6e-9) < 0.8e-9)
    vin = level - 0.05 + rate * t
    edges = measure.crossings(t, clock, VDD / 2, "rise")
    first = edges[np.interp(edges, t, vin) > level][0]
    q = np.where(t > first + 0.3e-9, 0.6, -0.6)
    write_table(path, {"time": t, "vin": vin, "q": q, "v(clk)": clock})


def test_threshold_level_is_the_midpoint_of_the_deciding_edges(tmp_path):
    for level in (0.0123, 0.2871):
        threshold_table(tmp_path / "ramp.txt", level)
        step = 1.5e-3
        assert blocks.threshold_level(tmp_path / "ramp.txt", VDD) == pytest.approx(level, abs=step)
    (tmp_path / "bad.txt").write_text("time vin q\n0 1 2\n")
    with pytest.raises(SimulationError):
        blocks.threshold_level(tmp_path / "bad.txt", VDD)


class FakeContext:
    def __init__(self, folder):
        self.folder = folder

    def simulate(self, deck, name, text):
        return self.folder, 0.0


def test_summer_margins_take_the_worst_of_every_point_in_either_order(tmp_path):
    names = [name for group in blocks.SUMMER_GROUPS.values() for name in group] + ["cm"]
    for low in (0.011, -0.004):
        for index, (polarity, code, taps) in enumerate(
                [(p, c, t) for p in (1, -1) for c in (0, 15) for t in (0, 1)]):
            values = {name: 0.2 for name in names}
            # the lowest dac bit is worst at the last point in one pass and at the first in the other
            if (index == 7) == (low > 0):
                values["dac1_0"] = low
            values["pair_n"] = 0.15 + 0.001 * index
            write_table(tmp_path / f"op_{polarity}_{code}_{taps}.txt", values)
        figures = Figures()
        blocks.summer_margins(FakeContext(tmp_path), figures)
        assert figures["summer_dac_margin_mv"] == pytest.approx(1e3 * low)
        assert figures["summer_pair_margin_mv"] == pytest.approx(150.0)
        assert figures["summer_tail_margin_mv"] == pytest.approx(200.0)
    (tmp_path / "op_1_0_0.txt").write_text("tail pair_p\n0.1 0.2\n")
    with pytest.raises(SimulationError):
        blocks.summer_margins(FakeContext(tmp_path), Figures())
