import csv
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tables" / "generate.py"

spec = importlib.util.spec_from_file_location("tables_generate", SCRIPT)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)
SimulationError = generate.SimulationError
ngspice = generate.ngspice

PS = 1e-12


def ramp(time_s, edges, vdd=1.2, edge_s=20 * PS, start=0.0):
    """Piecewise-linear wave starting at start, toggling with a linear edge centred at each time in edges."""
    wave = np.full_like(time_s, start)
    level = start
    for centre in edges:
        target = vdd - level
        share = np.clip((time_s - (centre - edge_s / 2)) / edge_s, 0, 1)
        wave = np.where(time_s >= centre - edge_s / 2, level + (target - level) * share, wave)
        level = target
    return wave


def rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# crossings and delays

def test_crossing_interpolates_between_points():
    time_s = np.linspace(0, 1e-9, 101)
    wave = ramp(time_s, [253 * PS], edge_s=100 * PS)
    [(when, rising)] = generate.crossings(time_s, wave, 0.6)
    assert when == pytest.approx(253 * PS, abs=0.01 * PS)
    assert rising
    [(when, rising)] = generate.crossings(time_s, 1.2 - wave, 0.6)
    assert when == pytest.approx(253 * PS, abs=0.01 * PS)
    assert not rising


@pytest.mark.parametrize("fall_ps, rise_ps", [(30, 45), (45, 30)])
def test_inverting_delays_known(fall_ps, rise_ps):
    time_s = np.arange(0, 1000) * PS
    gate_in = ramp(time_s, [110 * PS, 610 * PS])
    gate_out = ramp(time_s, [(110 + fall_ps) * PS, (610 + rise_ps) * PS], start=1.2)
    rise, fall = generate.inverting_delays(time_s, gate_in, gate_out, 1.2)
    assert rise == pytest.approx(rise_ps * PS, abs=0.05 * PS)
    assert fall == pytest.approx(fall_ps * PS, abs=0.05 * PS)


def test_inverting_delays_input_falling_first():
    time_s = np.arange(0, 1000) * PS
    gate_in = ramp(time_s, [110 * PS, 610 * PS], start=1.2)
    gate_out = ramp(time_s, [150 * PS, 635 * PS])
    rise, fall = generate.inverting_delays(time_s, gate_in, gate_out, 1.2)
    assert rise == pytest.approx(40 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(25 * PS, abs=0.05 * PS)


def test_inverting_delays_reject_a_gate_that_does_not_invert():
    time_s = np.arange(0, 1000) * PS
    gate_in = ramp(time_s, [110 * PS, 610 * PS])
    with pytest.raises(SimulationError, match="without inverting"):
        generate.inverting_delays(time_s, gate_in, ramp(time_s, [140 * PS, 640 * PS]), 1.2)


def test_inverting_delays_reject_missing_edges():
    time_s = np.arange(0, 1000) * PS
    gate_in = ramp(time_s, [110 * PS, 610 * PS])
    with pytest.raises(SimulationError, match="expected one rising"):
        generate.inverting_delays(time_s, ramp(time_s, [110 * PS]), 1.2 - gate_in, 1.2)
    with pytest.raises(SimulationError, match="does not follow"):
        generate.inverting_delays(time_s, gate_in, ramp(time_s, [140 * PS], start=1.2), 1.2)
    with pytest.raises(SimulationError):
        generate.inverting_delays(time_s[:-1], gate_in, 1.2 - gate_in, 1.2)


# input charge

def test_input_charge_known():
    time_s = np.arange(0, 1000) * PS
    current = np.zeros_like(time_s)
    current[100:121] = 1e-4
    current[600:611] = -3e-4
    charge_rise, charge_fall = generate.input_charge(time_s, current, 500 * PS)
    assert charge_rise == pytest.approx(2.0e-15, rel=1e-6)
    assert charge_fall == pytest.approx(-3.0e-15, rel=1e-6)


def test_input_charge_rejects_wrong_sign():
    time_s = np.arange(0, 1000) * PS
    current = np.zeros_like(time_s)
    current[100:121] = -1e-4
    current[600:621] = 1e-4
    with pytest.raises(SimulationError, match="wrong sign"):
        generate.input_charge(time_s, current, 500 * PS)
    with pytest.raises(SimulationError):
        generate.input_charge(time_s, current[:10], 500 * PS)


def test_input_capacitance_known():
    time_s = np.arange(0, 1000) * PS
    current = np.zeros_like(time_s)
    current[100:121] = 1e-4
    current[600:611] = -3e-4
    cin = generate.input_capacitance(time_s, current, 500 * PS, 1.25, 16)
    assert cin == pytest.approx(2.5e-15 / 1.25 / 16, rel=1e-6)


# device figures

@pytest.mark.parametrize("sign", [1, -1])
def test_device_figures_known(sign):
    point = {"ids": sign * 2e-4, "gm": sign * 3e-3, "gds": sign * 4e-5, "cgg": 1e-15, "cgsol": 0.4e-15,
             "cgdol": 0.6e-15, "vdss": sign * 0.15}
    figures = generate.device_figures(point, 10.0)
    assert figures["gm_id"] == pytest.approx(15.0)
    assert figures["id_w"] == pytest.approx(20.0)
    assert figures["ft_ghz"] == pytest.approx(3e-3 / (2 * np.pi * 2e-15) / 1e9)
    assert figures["gds_id"] == pytest.approx(0.2)
    assert figures["vdsat_v"] == pytest.approx(0.15)


def test_device_figures_reject_bad_points():
    point = {"ids": 0.0, "gm": 1e-3, "gds": 1e-5, "cgg": 1e-15, "cgsol": 0.0, "cgdol": 0.0, "vdss": 0.1}
    with pytest.raises(SimulationError):
        generate.device_figures(point, 10.0)
    with pytest.raises(SimulationError):
        generate.device_figures(dict(point, ids=1e-4, gm=float("nan")), 10.0)
    with pytest.raises(KeyError):
        generate.device_figures({"ids": 1e-4}, 10.0)


def test_operating_point_cgg_matches_ac():
    # ft is taken from the operating point, so check its Cgg against the gate current of an ac run
    deck = "\n".join([
        "operating point against ac gate current", ngspice.header_text("tt"),
        "vg g 0 dc 0.55 ac 1", "vgp gp 0 dc -0.55 ac 1", "vd d 0 0.6", "vdp dp 0 -0.6",
        "xn d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=8", "xp dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=8",
        ".control", "set num_threads=1", "op",
        "let cn = @n.xn.nsg13_lv_nmos[cgg] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]",
        "let cp = @n.xp.nsg13_lv_pmos[cgg] + @n.xp.nsg13_lv_pmos[cgsol] + @n.xp.nsg13_lv_pmos[cgdol]",
        "print cn cp", "ac lin 1 1meg 1meg",
        "let an = -imag(i(vg)) / (2 * pi * 1e6)", "let ap = -imag(i(vgp)) / (2 * pi * 1e6)",
        "print an ap", ".endc", ".end", ""])
    log = ngspice.run(deck, generate.BUILD / "run" / "ac", "cgg")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0].split(".")[-1]] = float(words[2])
    assert set(found) == {"cn", "cp", "an", "ap"}, log
    assert 5e-15 < found["cn"] < 50e-15 and 5e-15 < found["cp"] < 50e-15
    assert found["an"] == pytest.approx(found["cn"], rel=0.01)
    assert found["ap"] == pytest.approx(found["cp"], rel=0.01)


# gm/id window

def test_gmid_window_from_high_to_low():
    gm_id = [20, 28, 26, 25.5, 24, 10, 3.5, 2.9, 2]
    assert generate.gmid_window(gm_id) == slice(3, 8)


def test_gmid_window_hot_peak_below_high():
    gm_id = [20, 23, 22.9, 22.4, 10, 2.5, 2]
    assert generate.gmid_window(gm_id) == slice(2, 6)


def test_gmid_window_runs_to_sweep_end():
    assert generate.gmid_window([26, 24, 10, 5]) == slice(0, 4)


def test_gmid_window_rejects_bad_sweeps():
    with pytest.raises(SimulationError):
        generate.gmid_window([26, float("nan"), 10])
    with pytest.raises(SimulationError):
        generate.gmid_window([2.5, 2, 1])
    with pytest.raises(SimulationError):
        generate.gmid_window([])


# comparison

def test_differences(tmp_path):
    built, committed = tmp_path / "built", tmp_path / "committed"
    built.mkdir()
    committed.mkdir()
    (built / "a.csv").write_text("# head\n1,2\n3,4\n")
    (committed / "a.csv").write_text("# head\n1,2\n3,4\n")
    assert generate.differences(["a.csv"], built, committed) == []

    (committed / "a.csv").write_text("# head\n1,2\n3,5\n")
    [line] = generate.differences(["a.csv"], built, committed)
    assert "line 3" in line

    (committed / "a.csv").write_text("# head\n1,2\n")
    [line] = generate.differences(["a.csv"], built, committed)
    assert "line 3" in line

    (committed / "a.csv").write_bytes(b"# head\r\n1,2\r\n3,4\r\n")
    [line] = generate.differences(["a.csv"], built, committed)
    assert "line 1" in line

    assert generate.differences(["b.csv"], built, committed) == ["b.csv: not generated"]
    (built / "b.csv").write_text("x\n")
    assert generate.differences(["b.csv"], built, committed) == ["b.csv: not committed"]


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert generate.main(["--check", "--corner", "tt", "--jobs", "1"]) != 0


# committed tables

@pytest.mark.parametrize("corner", generate.CORNERS)
def test_committed_gmid_table(corner):
    path = generate.TABLES / f"gmid_{corner}.csv"
    assert path.read_text().splitlines()[0] == generate.NOTICE
    table = rows(path)
    for device in generate.DEVICES:
        for length in generate.LENGTHS_UM:
            block = [row for row in table if row["device"] == device and float(row["l_um"]) == length]
            gm_id = np.array([float(row["gm_id"]) for row in block])
            vgs = np.array([float(row["vgs_v"]) for row in block])
            id_w = np.array([float(row["id_w"]) for row in block])
            assert len(block) > 20
            assert np.all(np.diff(gm_id) < 0) and np.all(np.diff(id_w) > 0)
            assert np.allclose(np.diff(vgs), 0.01)
            assert gm_id[0] > 20 and gm_id[-1] <= 3


@pytest.mark.parametrize("corner", generate.CORNERS)
def test_committed_delay_table(corner):
    path = generate.TABLES / f"delay_{corner}.csv"
    assert path.read_text().splitlines()[0] == generate.NOTICE
    table = rows(path)
    assert {(row["gate"], row["input"]) for row in table} == set(generate.GATES)
    for row in table:
        rise, fall, mean = (float(row[key]) for key in ("rise_ps", "fall_ps", "mean_ps"))
        assert 20 < rise < 200 and 20 < fall < 200
        assert mean == pytest.approx((rise + fall) / 2, abs=0.01)
        assert 0.5 * float(row["wn_um"]) < float(row["cin_ff"]) < 10 * float(row["wn_um"])


def test_check_regenerates_committed_tables():
    done = subprocess.run([sys.executable, str(SCRIPT), "--check", "--jobs", "3"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
