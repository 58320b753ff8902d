import os
import subprocess
import sys

import numpy as np
import pytest

from abateslicer import dcc_figures
from abateslicer.ngspice import ROOT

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


def bench(duties, skew=0.0, clock_stop=STOP, clkb_stop=STOP, en_time=EN_TIME):
    """clk with the duty of each period, and clkb rising at each clk fall plus skew."""
    grid = np.arange(0.0, STOP + STEP / 2, STEP)
    rises = FIRST_RISE + PERIOD * np.arange(len(duties))
    falls = rises + np.asarray(duties) * PERIOD
    keep = falls < clock_stop
    rises, falls = rises[rises < clock_stop], falls[keep]
    keep_b = falls + skew < clkb_stop
    clk = trapezoid(grid, rises, falls)
    clkb = trapezoid(grid, falls[keep_b] + skew, rises[1:][:keep_b.sum()] + skew, start_high=True)
    en = VDD * np.clip((grid - en_time) / 50e-12 + 0.5, 0.0, 1.0)
    return grid, clk, clkb, en


def write(folder, grid, clk, clkb, en):
    lines = [" time v(clk) v(clkb) v(en)"]
    lines += [f" {t:.15e} {a:.15e} {b:.15e} {c:.15e}" for t, a, b, c in zip(grid, clk, clkb, en)]
    (folder / dcc_figures.WAVEFORMS).write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = dcc_figures.main(["--dir", str(folder), "--vdd", str(VDD)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


PERIODS = int((STOP - FIRST_RISE) / PERIOD) + 1


# known duty errors

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_error_of_both_signs_has_the_same_magnitude(tmp_path, capsys, duty):
    write(tmp_path, *bench([duty] * PERIODS))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["duty_error_pct"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("skew", [16e-12, -16e-12])
def test_skew_of_clkb_counts_as_duty_error(tmp_path, capsys, skew):
    write(tmp_path, *bench([0.5] * PERIODS, skew=skew))
    code, values = run(tmp_path, capsys)
    assert values["duty_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["settling_ns"] == pytest.approx(0.0)


def test_settling_is_the_entry_into_the_limit_after_en(tmp_path, capsys):
    switch = 10
    write(tmp_path, *bench([0.45] * switch + [0.495] * (PERIODS - switch)))
    code, values = run(tmp_path, capsys)

    # errors are 5% at the rise that ends period switch - 1 and 0.5% one period later
    last_wide = FIRST_RISE + switch * PERIOD
    entry = last_wide + (0.05 - 0.02) / (0.05 - 0.005) * PERIOD
    assert values["settling_ns"] == pytest.approx(1e9 * (entry - EN_TIME), abs=1e-3)
    assert values["duty_error_pct"] == pytest.approx(0.5, abs=1e-3)


def test_error_that_never_enters_the_limit_settles_after_the_whole_run(tmp_path, capsys):
    write(tmp_path, *bench([0.45] * PERIODS))
    code, values = run(tmp_path, capsys)
    assert values["duty_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert values["settling_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


# stopped clocks

@pytest.mark.parametrize("clock_stop, clkb_stop", [(0.0, 0.0), (30e-9, 30e-9), (STOP, 30e-9), (30e-9, STOP)])
def test_stopped_clock_is_a_duty_error_of_half_and_never_settles(tmp_path, capsys, clock_stop, clkb_stop):
    write(tmp_path, *bench([0.5] * PERIODS, clock_stop=clock_stop, clkb_stop=clkb_stop))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["duty_error_pct"] == pytest.approx(50.0)
    assert values["settling_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


# bad input

def test_missing_file_fails(tmp_path, capsys):
    code = dcc_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)])
    assert code != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    " time v(clk) v(clkb) v(en)\n 0.0 0.0 1.2 0.0\n 1e-12 0.0 1.2 oops\n",
    " time v(clk) v(clkb)\n 0.0 0.0 1.2\n 1e-12 0.0 1.2\n",
    " time v(clk) v(clkb) v(en)\n 0.0 0.0 1.2 0.0\n 0.0 0.0 1.2 0.0\n",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    (tmp_path / dcc_figures.WAVEFORMS).write_text(text)
    assert dcc_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_en_that_never_rises_fails(tmp_path, capsys):
    grid, clk, clkb, en = bench([0.5] * PERIODS)
    write(tmp_path, grid, clk, clkb, np.zeros_like(en))
    assert dcc_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_runs_as_a_post_script_from_the_signoff_environment(tmp_path):
    write(tmp_path, *bench([0.53] * PERIODS))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "abateslicer.dcc_figures"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0].startswith("duty_error_pct = 3.0")
    assert done.stdout.splitlines()[1].startswith("settling_ns = ")

    (tmp_path / dcc_figures.WAVEFORMS).unlink()
    done = subprocess.run([sys.executable, "-m", "abateslicer.dcc_figures"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
