import numpy as np
import pytest

from abateslicer import dcc_start, measure, ngspice, stimulus

VDD = 1.2
PERIOD = 1.6e-9
EDGE = 20e-12
STEP = 5e-12
FIRST_RISE = 1e-9
EN_TIME = 5e-9
STOP = 60e-9


def trapezoid(grid, rises, falls, start_high=False):
    """Rail-to-rail clock whose half-swing crossings are the given rises and falls."""
    edges = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = 1.0 if start_high else 0.0
    times, values = [grid[0]], [level]
    for t, target in edges:
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(grid[-1])
    values.append(level)
    return VDD * np.interp(grid, times, values)


def pair(grid, duties, skew=0.0, clock_stop=STOP, clkb_stop=STOP):
    """clk with the duty of each period, and clkb rising at each clk fall plus skew."""
    rises = FIRST_RISE + PERIOD * np.arange(len(duties))
    falls = rises + np.asarray(duties) * PERIOD
    keep = falls < clock_stop
    rises, falls = rises[rises < clock_stop], falls[keep]
    keep_b = falls + skew < clkb_stop
    clk = trapezoid(grid, rises, falls)
    clkb = trapezoid(grid, falls[keep_b] + skew, rises[1:][:keep_b.sum()] + skew, start_high=True)
    return clk, clkb


def bench(duties, edge_duties=None, en_time=EN_TIME, **clock):
    """Columns of a run: clk and clkb as given, eclk and eclkb at 50% unless given."""
    grid = np.arange(0.0, STOP + STEP / 2, STEP)
    clk, clkb = pair(grid, duties, **clock)
    eclk, eclkb = pair(grid, [0.5] * len(duties) if edge_duties is None else edge_duties)
    en = VDD * np.clip((grid - en_time) / 50e-12 + 0.5, 0.0, 1.0)
    return {"time": grid, "v(xlane.clk)": clk, "v(xlane.clkb)": clkb, "v(xlane.eclk)": eclk,
            "v(xlane.eclkb)": eclkb, "v(en)": en}


def write(folder, columns):
    names = list(columns)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    (folder / dcc_start.WAVEFORMS).write_text("\n".join(lines) + "\n")


PERIODS = int((STOP - FIRST_RISE) / PERIOD) + 1


# known duty errors

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_error_of_both_signs_has_the_same_magnitude(tmp_path, duty):
    write(tmp_path, bench([duty] * PERIODS))
    values = dcc_start.read(tmp_path, VDD)
    assert values["duty_error_pct"] == pytest.approx(3.0, abs=1e-3)
    assert values["edge_duty_error_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("skew", [16e-12, -16e-12])
def test_skew_of_clkb_counts_as_duty_error(tmp_path, skew):
    write(tmp_path, bench([0.5] * PERIODS, skew=skew))
    values = dcc_start.read(tmp_path, VDD)
    assert values["duty_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["settling_ns"] == pytest.approx(0.0)


def test_settling_is_the_entry_into_the_limit_after_en(tmp_path):
    switch = 10
    write(tmp_path, bench([0.45] * switch + [0.495] * (PERIODS - switch)))
    values = dcc_start.read(tmp_path, VDD)

    # errors are 5% at the rise that ends period switch - 1 and 0.5% one period later
    last_wide = FIRST_RISE + switch * PERIOD
    entry = last_wide + (0.05 - 0.02) / (0.05 - 0.005) * PERIOD
    assert values["settling_ns"] == pytest.approx(1e9 * (entry - EN_TIME), abs=1e-3)
    assert values["duty_error_pct"] == pytest.approx(0.5, abs=1e-3)


def test_error_that_never_enters_the_limit_settles_after_the_whole_run(tmp_path):
    write(tmp_path, bench([0.45] * PERIODS))
    values = dcc_start.read(tmp_path, VDD)
    assert values["duty_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert values["settling_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


def test_the_edge_clock_is_read_from_its_own_pair(tmp_path):
    switch = 20
    write(tmp_path, bench([0.5] * PERIODS, edge_duties=[0.44] * switch + [0.51] * (PERIODS - switch)))
    values = dcc_start.read(tmp_path, VDD)
    assert values["duty_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["settling_ns"] == pytest.approx(0.0)
    assert values["edge_duty_error_pct"] == pytest.approx(1.0, abs=1e-3)
    entry = FIRST_RISE + switch * PERIOD + (0.06 - 0.02) / (0.06 - 0.01) * PERIOD
    assert values["edge_settling_ns"] == pytest.approx(1e9 * (entry - EN_TIME), abs=1e-3)


# stopped clocks

@pytest.mark.parametrize("clock_stop, clkb_stop", [(0.0, 0.0), (30e-9, 30e-9), (STOP, 30e-9), (30e-9, STOP)])
def test_stopped_clock_is_a_duty_error_of_half_and_never_settles(tmp_path, clock_stop, clkb_stop):
    write(tmp_path, bench([0.5] * PERIODS, clock_stop=clock_stop, clkb_stop=clkb_stop))
    values = dcc_start.read(tmp_path, VDD)
    assert values["duty_error_pct"] == pytest.approx(50.0)
    assert values["settling_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        dcc_start.read(tmp_path, VDD)


@pytest.mark.parametrize("text", [
    "",
    " time v(xlane.clk) v(xlane.clkb) v(xlane.eclk) v(xlane.eclkb) v(en)\n 0 0 1.2 0 1.2 0\n 1e-12 0 1.2 0 1.2 oops\n",
    " time v(xlane.clk) v(xlane.clkb) v(en)\n 0.0 0.0 1.2 0.0\n 1e-12 0.0 1.2 0.0\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / dcc_start.WAVEFORMS).write_text(text)
    with pytest.raises(ngspice.SimulationError):
        dcc_start.read(tmp_path, VDD)


def test_en_that_never_rises_fails(tmp_path):
    columns = bench([0.5] * PERIODS)
    columns["v(en)"] = np.zeros_like(columns["v(en)"])
    write(tmp_path, columns)
    with pytest.raises(measure.MeasureError):
        dcc_start.read(tmp_path, VDD)


# stimulus

def clock_points(text):
    block = text.split("vckp ckpe 0 pwl(")[1].split(")")[0]
    return np.array([float(word) for word in block.replace("+", " ").split()]).reshape(-1, 2)


def test_the_ramp_raises_the_supply_from_zero_and_keeps_en_and_rstb_low_to_its_end():
    text = dcc_start.ramp_stimulus(1.14, 0.55)
    values = clock_points(text)
    rises = measure.crossings(values[:, 0], values[:, 1], 0.8, "rise")
    falls = measure.crossings(values[:, 0], values[:, 1], 0.8, "fall")
    assert np.mean(falls[:8] - rises[:8]) == pytest.approx(0.55 * PERIOD, abs=1e-13)
    assert f"vdd vdd 0 pwl(0 0 {dcc_start.RAMP:g} 1.14)" in text
    assert f"iref vdd iref pwl(0 0 {dcc_start.RAMP:g} 50u)" in text
    for source in ("ven en", "vrstb rstb"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        assert line == f"{source} 0 pwl(0 0 {dcc_start.EN_TIME:g} 0 {dcc_start.EN_TIME + 50e-12:g} 1.14)"
    assert dcc_start.EN_TIME >= dcc_start.RAMP + 38e-9 and dcc_start.HANDOFF < dcc_start.EN_TIME
    assert f".tran 5p {dcc_start.HANDOFF:g} {dcc_start.HANDOFF - dcc_start.KEPT:g} 1e-10 uic" in text
    assert ".ic " not in text


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_the_run_from_en_continues_the_bench_clock_from_the_handoff_where_it_is_low(duty):
    state = {"xlane.clk": 0.01, "xlane.xqgen.vc": 0.7353}
    text = dcc_start.continued_stimulus(1.2, duty, state)
    values = clock_points(text)
    whole = np.array(stimulus.clock(1e-9, dcc_start.STOP, duty))
    later = np.linspace(0.0, dcc_start.STOP - dcc_start.HANDOFF, 5001)
    assert np.interp(later, values[:, 0], values[:, 1]) == pytest.approx(
        np.interp(later + dcc_start.HANDOFF, whole[:, 0], whole[:, 1]), abs=1e-9)
    near = np.linspace(dcc_start.HANDOFF - 0.2e-9, dcc_start.HANDOFF + 0.2e-9, 41)
    assert np.all(np.interp(near, whole[:, 0], whole[:, 1]) == pytest.approx(0.6))
    en = dcc_start.EN_TIME - dcc_start.HANDOFF
    for source in ("ven en", "vrstb rstb"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        assert line == f"{source} 0 pwl(0 0 {en:g} 0 {en + 50e-12:g} 1.2)"
    assert "vdd vdd 0 1.2" in text and "iref vdd iref 50u" in text
    assert ".ic v(xlane.clk)=0.01" in text and ".ic v(xlane.xqgen.vc)=0.7353" in text
    assert f".tran 5p {dcc_start.STOP - dcc_start.HANDOFF:g} 0 1.5e-11\n" in text
    assert dcc_start.STOP == pytest.approx(dcc_start.EN_TIME + 50e-9)


def test_the_data_code_is_zero_and_the_edge_code_half_a_ui_later_each_one_on_the_supply():
    for text in (dcc_start.ramp_stimulus(1.2, 0.45), dcc_start.continued_stimulus(1.2, 0.45, {"en": 0.0})):
        found = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) == 4 and words[0].startswith(("vpid", "vpie", "vtr", "vctle", "vtap", "vthr")):
                assert words[3] == "0" and words[2] in ("vdd", "0")
                found[words[0]] = words[2] == "vdd"
        data = sum(1 << bit for bit in range(7) if found[f"vpid{bit}"])
        edge = sum(1 << bit for bit in range(7) if found[f"vpie{bit}"])
        assert (data, edge) == (stimulus.gray(0), stimulus.gray(32))
        assert len(found) == 4 + 6 + 5 + 5 + 6 * 7 + 2 * 7 and sum(found.values()) == 2


# the state handed from the ramp to the run from en

RAW = """Title: * dcc
Date: Thu Dec 24 20:42:01  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xlane.clk)\tvoltage
\t2\tv(n.xlane.xm1.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(xlane.xqgen.vc)\tvoltage
Values:
 0\t3.898e-08
\t0.5
\t0.6
\t-1e-3
\t0.7
 1\t3.9e-08
\t0.0123
\t0.9
\t-2e-3
\t0.7353
"""


def test_the_state_is_every_circuit_node_at_the_last_point(tmp_path):
    path = tmp_path / dcc_start.STATE
    path.write_text(RAW)
    assert dcc_start.node_voltages(path) == {"xlane.clk": 0.0123, "xlane.xqgen.vc": 0.7353}


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        dcc_start.node_voltages(tmp_path / dcc_start.STATE)


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.split("Values:")[0],
                                  "garbage\n", RAW.replace("\t0.7353\n", "")])
def test_a_garbled_state_fails(tmp_path, text):
    path = tmp_path / dcc_start.STATE
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        dcc_start.node_voltages(path)
