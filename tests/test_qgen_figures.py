import os
import subprocess
import sys

import numpy as np
import pytest

from abateslicer import qgen_figures
from abateslicer.ngspice import ROOT

VDD = 1.2
PERIOD = 1.6e-9
QUARTER = PERIOD / 4
EDGE = 20e-12
STEP = 5e-12
FIRST_RISE = 1e-9
EN_TIME = 5e-9
STOP = 60e-9
PERIODS = int((STOP - FIRST_RISE) / PERIOD) + 1
NAMES = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(xqgen.ph360)"]


def trapezoid(grid, rises, falls):
    """Rail-to-rail clock whose half-swing crossings are the given rises and falls, low before the first rise."""
    edges = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = 0.0
    times, values = [grid[0]], [level]
    for t, target in edges:
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(grid[-1])
    values.append(level)
    return VDD * np.interp(grid, times, values)


def bench(spacings, duty=0.5, stops=None):
    """ph0 at the bench period and each later phase one spacing after the one before, spacings given per period.

    spacings is a function of the period index returning the three line stages' delays and the fourth stage's,
    so that ph360 rises at ph0 plus their sum. stops maps a waveform name to the time after which it stays low.
    """
    stops = stops or {}
    grid = np.arange(0.0, STOP + STEP / 2, STEP)
    starts = FIRST_RISE + PERIOD * np.arange(PERIODS)
    rises = {name: [] for name in NAMES}
    for i, start in enumerate(starts):
        edge = start
        rises[NAMES[0]].append(edge)
        for name, delay in zip(NAMES[1:], spacings(i)):
            edge += delay
            rises[name].append(edge)
    waves = {}
    for name in NAMES:
        r = np.array(rises[name])
        r = r[r < stops.get(name, np.inf) - duty * PERIOD]
        waves[name] = trapezoid(grid, r, r + duty * PERIOD)
    waves["v(en)"] = VDD * np.clip((grid - EN_TIME) / 50e-12 + 0.5, 0.0, 1.0)
    return grid, waves


def write(folder, grid, waves):
    names = [*NAMES, "v(en)"]
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{x:.15e}" for x in row) for row in zip(grid, *(waves[name] for name in names))]
    (folder / qgen_figures.WAVEFORMS).write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = qgen_figures.main(["--dir", str(folder), "--vdd", str(VDD)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def locked(i):
    return [QUARTER] * 4


# locked line

@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_locked_line_at_any_duty_has_no_error(tmp_path, capsys, duty):
    write(tmp_path, *bench(locked, duty))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["locked_delay_ps"] == pytest.approx(1600.0, abs=0.05)
    for k in range(4):
        assert values[f"spacing{k}_ps"] == pytest.approx(400.0, abs=0.05)
    assert values["spacing_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(0.0)


def test_long_line_shortens_the_last_spacing(tmp_path, capsys):
    write(tmp_path, *bench(lambda i: [410e-12] * 4))
    code, values = run(tmp_path, capsys)
    assert values["locked_delay_ps"] == pytest.approx(1640.0, abs=0.05)
    assert values["spacing0_ps"] == pytest.approx(410.0, abs=0.05)
    assert values["spacing2_ps"] == pytest.approx(410.0, abs=0.05)
    assert values["spacing3_ps"] == pytest.approx(370.0, abs=0.05)
    assert values["spacing_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


@pytest.mark.parametrize("error", [6e-12, -6e-12])
def test_spacing_error_is_a_magnitude(tmp_path, capsys, error):
    write(tmp_path, *bench(lambda i: [QUARTER + error, QUARTER, QUARTER, QUARTER]))
    code, values = run(tmp_path, capsys)
    assert values["spacing0_ps"] == pytest.approx(400.0 + 1e12 * error, abs=0.05)
    assert values["spacing1_ps"] == pytest.approx(400.0, abs=0.05)
    assert values["spacing3_ps"] == pytest.approx(400.0 - 1e12 * error, abs=0.05)
    assert values["spacing_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(0.0)


def test_worst_period_sets_the_spacing_error(tmp_path, capsys):
    odd = PERIODS - 5
    write(tmp_path, *bench(lambda i: [QUARTER + 8e-12, QUARTER, QUARTER, QUARTER] if i == odd else [QUARTER] * 4))
    code, values = run(tmp_path, capsys)
    assert values["spacing_error_ps"] == pytest.approx(8.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(0.0)


# lock time

def test_lock_is_the_edge_that_closes_the_last_spacing_outside_the_tolerance(tmp_path, capsys):
    last_bad = 12
    write(tmp_path, *bench(lambda i: [QUARTER - 30e-12] * 4 if i <= last_bad else [QUARTER + 2e-12] * 4))
    code, values = run(tmp_path, capsys)

    # the short line leaves a 120 ps error on the spacing that closes at the next ph0 edge
    closing = FIRST_RISE + (last_bad + 1) * PERIOD
    assert values["lock_ns"] == pytest.approx(1e9 * (closing - EN_TIME), abs=1e-3)
    assert values["spacing_error_ps"] == pytest.approx(6.0, abs=0.05)


def test_late_disturbance_inside_the_window_moves_the_lock(tmp_path, capsys):
    odd = PERIODS - 5
    write(tmp_path, *bench(lambda i: [QUARTER + 20e-12, QUARTER, QUARTER, QUARTER] if i == odd else [QUARTER] * 4))
    code, values = run(tmp_path, capsys)

    # the disturbed period's last spacing closes at the next ph0 edge
    closing = FIRST_RISE + (odd + 1) * PERIOD
    assert values["spacing_error_ps"] == pytest.approx(20.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(1e9 * (closing - EN_TIME), abs=1e-3)


def test_errors_before_en_do_not_count(tmp_path, capsys):
    write(tmp_path, *bench(lambda i: [QUARTER - 50e-12] * 4 if i < 2 else [QUARTER] * 4))
    code, values = run(tmp_path, capsys)
    assert values["lock_ns"] == pytest.approx(0.0)


# stopped outputs

@pytest.mark.parametrize("name", NAMES[:4])
def test_stopped_phase_is_a_quarter_period_and_never_locks(tmp_path, capsys, name):
    write(tmp_path, *bench(locked, stops={name: 30e-9}))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["spacing_error_ps"] == pytest.approx(400.0, abs=0.05)
    assert values["lock_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


def test_stopped_line_end_gives_no_delay(tmp_path, capsys):
    write(tmp_path, *bench(locked, stops={NAMES[4]: 20e-9}))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["locked_delay_ps"] == 0.0
    assert values["spacing_error_ps"] == pytest.approx(0.0, abs=0.05)


def test_line_that_never_runs_prints_every_figure(tmp_path, capsys):
    write(tmp_path, *bench(locked, stops={name: 0.0 for name in NAMES}))
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert set(values) == {"locked_delay_ps", "spacing0_ps", "spacing1_ps", "spacing2_ps", "spacing3_ps",
                           "spacing_error_ps", "lock_ns"}
    assert values["spacing_error_ps"] == pytest.approx(400.0)
    assert values["lock_ns"] == pytest.approx(1e9 * (STOP - EN_TIME), abs=1e-3)


# bad input

def test_missing_file_fails(tmp_path, capsys):
    assert qgen_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    " time v(ph0) v(ph90) v(ph180) v(ph270) v(xqgen.ph360) v(en)\n 0 0 0 0 0 0 0\n 1e-12 0 0 0 0 0 oops\n",
    " time v(ph0) v(ph90) v(ph180) v(ph270) v(en)\n 0 0 0 0 0 0\n 1e-12 0 0 0 0 0\n",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    (tmp_path / qgen_figures.WAVEFORMS).write_text(text)
    assert qgen_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_en_that_never_rises_fails(tmp_path, capsys):
    grid, waves = bench(locked)
    waves["v(en)"] = np.zeros_like(grid)
    write(tmp_path, grid, waves)
    assert qgen_figures.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_runs_as_a_post_script_from_the_signoff_environment(tmp_path):
    write(tmp_path, *bench(lambda i: [410e-12] * 4))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "abateslicer.qgen_figures"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0].startswith("locked_delay_ps = 1640.0")
    assert done.stdout.splitlines()[-1].startswith("lock_ns = ")

    (tmp_path / qgen_figures.WAVEFORMS).unlink()
    done = subprocess.run([sys.executable, "-m", "abateslicer.qgen_figures"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
