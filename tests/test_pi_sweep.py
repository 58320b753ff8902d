import numpy as np
import pytest

from abateslicer import ngspice, pi_sweep

VDD = 1.2
PERIOD = pi_sweep.PERIOD
PERIOD_PS = pi_sweep.PERIOD_PS
STEP_PS = pi_sweep.STEP_PS
EDGE = 20e-12
STEP = 5e-12


def ideal(count=pi_sweep.CODES, start_ps=300.0):
    return start_ps + STEP_PS * np.arange(count)


def no_duty(count=pi_sweep.CODES):
    return np.zeros(count)


# figures of synthetic phase tables

def test_ideal_table_has_exact_steps_and_no_error():
    values = pi_sweep.figures(ideal(), no_duty())
    assert values["step_max_ps"] == pytest.approx(STEP_PS)
    assert values["step_min_ps"] == pytest.approx(STEP_PS)
    assert values["monotonic_violations"] == 0
    assert values["inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert values["duty_error_pct"] == 0.0


def test_offset_of_the_whole_table_is_fitted_away():
    values = pi_sweep.figures(ideal(start_ps=1234.5), no_duty())
    assert values["inl_ps"] == pytest.approx(0.0, abs=1e-9)


def test_closing_step_of_a_whole_period_counts():
    phases = ideal()
    phases[-1] += 8.0
    values = pi_sweep.figures(phases, no_duty())
    assert values["step_max_ps"] == pytest.approx(STEP_PS + 8.0)
    assert values["step_min_ps"] == pytest.approx(STEP_PS - 8.0)


def test_last_code_a_period_ahead_is_a_violation_only_through_the_closing_step():
    phases = ideal()
    phases[-1] = phases[0] + PERIOD_PS + 1.0
    values = pi_sweep.figures(phases, no_duty())
    assert values["monotonic_violations"] == 1
    assert values["step_min_ps"] == pytest.approx(-1.0)


def test_partial_table_has_no_closing_step():
    phases = ideal(40)
    values = pi_sweep.figures(phases, no_duty(40))
    assert values["step_min_ps"] == pytest.approx(STEP_PS)
    assert values["monotonic_violations"] == 0


def test_swapped_quadrants_give_violations():
    phases = ideal()
    quadrant = 32
    phases[quadrant:2 * quadrant], phases[2 * quadrant:3 * quadrant] = (
        phases[2 * quadrant:3 * quadrant].copy(), phases[quadrant:2 * quadrant].copy())
    values = pi_sweep.figures(phases, no_duty())
    assert values["monotonic_violations"] == 1
    assert values["step_max_ps"] == pytest.approx(33 * STEP_PS)
    assert values["step_min_ps"] == pytest.approx(-63 * STEP_PS)


def test_repeated_phase_is_a_violation():
    phases = ideal()
    phases[10] = phases[9]
    values = pi_sweep.figures(phases, no_duty())
    assert values["monotonic_violations"] == 1
    assert values["step_min_ps"] == 0.0


def test_integral_error_is_the_largest_distance_from_the_fitted_line():
    phases = ideal()
    bow = 10.0 * np.sin(2 * np.pi * np.arange(pi_sweep.CODES) / pi_sweep.CODES)
    values = pi_sweep.figures(phases + bow, no_duty())
    assert values["inl_ps"] == pytest.approx(10.0, abs=0.01)


def test_slope_is_fixed_at_a_step_a_code():
    phases = 300.0 + 1.01 * STEP_PS * np.arange(pi_sweep.CODES)
    values = pi_sweep.figures(phases, no_duty())
    assert values["inl_ps"] == pytest.approx(0.01 * STEP_PS * 127 / 2, rel=1e-6)


def test_duty_error_is_the_largest_magnitude():
    errors = no_duty()
    errors[5], errors[70] = -1.5, 0.9
    assert pi_sweep.figures(ideal(), errors)["duty_error_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("phases, errors", [([1.0], [0.0]), ([1.0, 2.0], [0.0]), ([[1.0, 2.0]], [[0.0, 0.0]])])
def test_table_too_short_or_misshapen_raises(phases, errors):
    with pytest.raises(ValueError):
        pi_sweep.figures(phases, errors)


# unwrapping across runs

def test_parts_wrapped_into_one_period_join_into_a_line():
    phases = ideal(start_ps=1500.0)
    values = pi_sweep.unwrapped(np.mod(phases, PERIOD_PS))
    assert values[0] == pytest.approx(1500.0)
    assert np.diff(values) == pytest.approx(np.full(pi_sweep.CODES - 1, STEP_PS))


# phases read from a waveform file

def square(grid, rises, falls, start_high=False):
    edges = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = 1.0 if start_high else 0.0
    times, values = [grid[0]], [level]
    for t, target in edges:
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def write_run(folder, delays_ps, clock_stop=None, skew=0.0):
    """A run whose clk rises delays_ps after the bench clock while each code is held."""
    count = len(delays_ps)
    ends = pi_sweep.code_ends(count)
    stop = ends[-1] + pi_sweep.MARGIN + 0.1e-9
    grid = np.arange(0.0, stop, STEP)
    bench = pi_sweep.CLOCK_START + PERIOD * np.arange(int(stop / PERIOD) + 1)
    ck = 2 * square(grid, bench, bench + PERIOD / 2) - 1

    # each bench period takes the delay of the code applied at its start
    index = np.searchsorted(ends, bench, side="right").clip(max=count - 1)
    rises = bench + 1e-12 * np.asarray(delays_ps)[index]
    if clock_stop is not None:
        rises = rises[rises < clock_stop]
    rises = rises[rises < stop - 2 * EDGE]
    falls = rises + PERIOD / 2 + skew
    clk = VDD * square(grid, rises, falls)
    clkb = VDD * square(grid, falls, rises[1:], start_high=True)
    lines = [" " + " ".join(pi_sweep.COLUMNS)]
    for row in zip(grid, ck, clk, clkb, np.full(grid.size, 0.8), np.full(grid.size, 0.8),
                   np.full(grid.size, 2e-4)):
        lines.append(" " + " ".join(f"{value:.15e}" for value in row))
    (folder / pi_sweep.WAVEFORMS).write_text("\n".join(lines) + "\n")


def test_phases_are_read_at_each_code(tmp_path):
    delays = 700.0 + STEP_PS * np.arange(6)
    write_run(tmp_path, delays)
    phases, errors = pi_sweep.phases(tmp_path, VDD, 6)
    assert phases == pytest.approx(delays, abs=0.05)
    assert errors == pytest.approx(np.zeros(6), abs=1e-3)


def test_phases_unwrap_across_the_bench_clock_edge(tmp_path):
    delays = 1580.0 + STEP_PS * np.arange(4)
    write_run(tmp_path, np.mod(delays, PERIOD_PS))
    phases, _ = pi_sweep.phases(tmp_path, VDD, 4)
    assert phases == pytest.approx(delays, abs=0.05)


def test_skew_of_clkb_is_read_as_duty_error(tmp_path):
    write_run(tmp_path, np.full(3, 500.0), skew=16e-12)
    _, errors = pi_sweep.phases(tmp_path, VDD, 3)
    assert errors == pytest.approx(np.full(3, 1.0), abs=1e-3)


def test_stopped_clock_repeats_its_last_phase_with_a_duty_error_of_half(tmp_path):
    delays = 600.0 + STEP_PS * np.arange(6)
    stop = pi_sweep.code_ends(6)[2] + 0.2e-9
    write_run(tmp_path, delays, clock_stop=stop)
    phases, errors = pi_sweep.phases(tmp_path, VDD, 6)
    assert phases[:3] == pytest.approx(delays[:3], abs=0.05)
    assert phases[3:] == pytest.approx(np.full(3, phases[2]))
    assert errors[3:] == pytest.approx(np.full(3, 50.0))
    values = pi_sweep.figures(phases, errors)
    assert values["monotonic_violations"] == 3
    assert values["duty_error_pct"] == pytest.approx(50.0)


def test_clock_that_never_runs_gives_a_full_table(tmp_path):
    write_run(tmp_path, np.full(4, 600.0), clock_stop=0.0)
    phases, errors = pi_sweep.phases(tmp_path, VDD, 4)
    assert phases.shape == (4,)
    assert errors == pytest.approx(np.full(4, 50.0))


def test_missing_waveforms_raise(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pi_sweep.phases(tmp_path, VDD, 4)


# stimulus

def test_stimulus_holds_the_first_code_and_steps_the_rest():
    text = pi_sweep.stimulus(1.2, 0.45, [62, 63, 64, 65])
    stop = pi_sweep.code_ends(4)[-1] + pi_sweep.MARGIN + 0.1e-9
    assert f".tran 5p {stop:g} 0 15p" in text.replace("1.5e-11", "15p")
    assert "ven en 0 pwl(0 0 5e-09 0" in text
    assert "en_dcc" not in text

    # in Gray code 62 to 65 moves pi0 twice and pi6 once, at the change to 64, and holds the rest
    for bit in (0, 6):
        assert f"vpi{bit} pi{bit} 0 pwl(" in text
    assert "vpi5 pi5 0 1.2\n" in text
    for bit in (1, 2, 3, 4):
        assert f"vpi{bit} pi{bit} 0 0\n" in text
    change = pi_sweep.code_ends(4)[1]
    pi6 = text.split("vpi6 pi6 0 pwl(")[1].split(")")[0].replace("+", " ").split()
    expected = [0.0, 0.0, change, 0.0, change + pi_sweep.CODE_EDGE, 1.2]
    assert [float(word) for word in pi6] == pytest.approx(expected)


def test_stimulus_keeps_a_bit_that_never_changes_static():
    text = pi_sweep.stimulus(1.14, 0.55, [0, 1, 2, 3])
    assert "vpi6 pi6 0 0\n" in text
    assert "vpi2 pi2 0 0\n" in text


def test_neighbouring_codes_differ_in_one_pin():
    text = pi_sweep.stimulus(1.2, 0.45, pi_sweep.successive(0, pi_sweep.CODES))
    changes = [len(line.split("pwl(")[1].split()) for line in text.replace("\n+", " ").splitlines()
               if line.startswith("vpi") and "pwl(" in line]
    # each change of a pin adds two points to its source, and the 127 changes are shared out one pin at a time
    assert sum((count - 2) // 4 for count in changes) == pi_sweep.CODES - 1


def test_code_changes_are_not_aligned_to_the_bench_clock():
    ends = pi_sweep.code_ends(5)
    offsets = np.mod(ends - pi_sweep.CLOCK_START, PERIOD) / PERIOD
    assert offsets == pytest.approx(np.full(5, 0.375))


@pytest.mark.parametrize("codes", [[], [-1, 0], [127, 128], [5, 5], [10, 9], [3, 5], list(range(129))])
def test_stimulus_rejects_codes_outside_the_range_or_out_of_step(codes):
    with pytest.raises(ValueError):
        pi_sweep.stimulus(1.2, 0.5, codes)


def test_a_run_of_successive_codes_wraps_from_127_to_0_and_may_hold_one_code():
    assert pi_sweep.successive(125, 5) == [125, 126, 127, 0, 1]
    assert pi_sweep.successive(-2, 3) == [126, 127, 0]
    text = pi_sweep.stimulus(1.2, 0.45, [126, 127, 0, 1])
    assert "vpi0 pi0 0 pwl(" in text
    single = pi_sweep.stimulus(1.2, 0.45, [77])
    stop = pi_sweep.code_ends(1)[-1] + pi_sweep.MARGIN + 0.1e-9
    assert f".tran 5p {stop:g} 0 1.5e-11" in single
    levels = {line.split()[0]: float(line.split()[-1]) for line in single.splitlines() if line.startswith("vpi")}
    assert sum(1 << bit for bit in range(7) if levels[f"vpi{bit}"] > 0) == 77 ^ (77 >> 1)


# the three parts of the pi bench

def part_readings(offsets_ps, bow_ps=0.0):
    """Readings of each part's measured codes, as phases() unwraps them: part k carries offsets_ps[k], and
    bow_ps bends the true phase of every code."""
    readings = []
    for codes, offset in zip(pi_sweep.part_runs(), offsets_ps):
        unwrapped = np.unwrap(np.mod(300.0 + STEP_PS * np.array(codes), PERIOD_PS), period=PERIOD_PS)
        true = unwrapped + bow_ps * np.sin(2 * np.pi * np.array(codes) / pi_sweep.CODES) + offset
        readings.append(dict(zip(codes[pi_sweep.LEAD_CODES:], true[pi_sweep.LEAD_CODES:])))
    return readings


def test_each_part_leads_with_four_codes_and_the_parts_measure_every_code_and_meet():
    first, second, third = pi_sweep.part_runs()
    assert first[:pi_sweep.LEAD_CODES] == [124, 125, 126, 127] and first[pi_sweep.LEAD_CODES:] == list(range(44))
    assert second[:pi_sweep.LEAD_CODES] == [39, 40, 41, 42] and second[pi_sweep.LEAD_CODES:] == list(range(43, 87))
    assert third[:pi_sweep.LEAD_CODES] == [82, 83, 84, 85]
    assert third[pi_sweep.LEAD_CODES:] == list(range(86, 128)) + [0]


@pytest.mark.parametrize("offsets_ps", [(0.0, 0.9, -0.4), (5.0, -37.0, PERIOD_PS), (0.0, PERIOD_PS, -PERIOD_PS)])
def test_each_part_is_shifted_onto_the_one_before_at_the_code_both_measure(offsets_ps):
    bow = 3.0
    table, closure = pi_sweep.spliced(part_readings(offsets_ps, bow))
    truth, _ = pi_sweep.spliced(part_readings((0.0, 0.0, 0.0), bow))
    assert np.asarray(table) - table[0] == pytest.approx(np.asarray(truth) - truth[0], abs=1e-9)
    assert closure == pytest.approx(0.0, abs=1e-9)
    values = pi_sweep.figures(pi_sweep.unwrapped(table), no_duty())
    assert values["monotonic_violations"] == 0 and values["inl_ps"] == pytest.approx(bow, rel=0.01)


def test_a_part_that_drifts_shows_in_the_closure():
    parts = part_readings((0.0, 0.0, 0.0))
    parts[2][0] += 0.5
    _, closure = pi_sweep.spliced(parts)
    assert closure == pytest.approx(0.5)


@pytest.mark.parametrize("part, code", [(2, 100), (1, 43), (2, 0)])
def test_parts_that_miss_a_code_fail(part, code):
    parts = part_readings((0.0, 0.0, 0.0))
    del parts[part][code]
    with pytest.raises(ValueError):
        pi_sweep.spliced(parts)
