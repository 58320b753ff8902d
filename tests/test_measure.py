import numpy as np
import pytest

from abateslicer import measure
from abateslicer.measure import MeasureError
from abateslicer.prbs import prbs7

PERIOD = 1.6e-9
EDGE = 100e-12
PS = 1e-15


def clock(duty, periods=8, delay=0.3e-9, high=1.0, skew=0.0, invert=False):
    """Trapezoid clock from 0 to high, with duty and delay measured at half swing."""
    times, values = [0.0], [0.0]
    for k in range(periods):
        start = delay + skew + k * PERIOD - EDGE / 2
        stop = start + duty * PERIOD
        times += [start, start + EDGE, stop, stop + EDGE]
        values += [0.0, high, high, 0.0]
    times.append(delay + (periods + 1) * PERIOD)
    values.append(0.0)
    times, values = np.array(times), np.array(values)
    return times, (high - values if invert else values)


def on_grid(*waveforms, step=5e-12):
    """Resample piecewise-linear waveforms onto one time grid that holds every corner."""
    end = waveforms[0][0][-1]
    grid = np.union1d(np.arange(0.0, end, step), np.concatenate([times for times, _ in waveforms]))
    grid = grid[grid <= end]
    return grid, [np.interp(grid, *waveform) for waveform in waveforms]


# bad input

GOOD_T = np.array([0.0, 1.0, 2.0, 3.0])
GOOD_V = np.array([0.0, 1.0, 0.0, 1.0])


@pytest.mark.parametrize("t, v", [
    (GOOD_T, GOOD_V[:3]),
    (GOOD_T[:1], GOOD_V[:1]),
    (GOOD_T, np.array([0.0, np.nan, 0.0, 1.0])),
    (np.array([0.0, 1.0, np.inf, 3.0]), GOOD_V),
    (GOOD_T[::-1], GOOD_V),
    (np.array([0.0, 1.0, 1.0, 3.0]), GOOD_V),
])
def test_garbled_waveform_raises(t, v):
    calls = [
        lambda: measure.crossings(t, v, 0.5, "rise"),
        lambda: measure.sample(t, v, [0.5]),
        lambda: measure.mean_between(t, v, 0.0, 0.5),
        lambda: measure.energy_between(t, v, 0.0, 0.5),
        lambda: measure.settling_time(t, v, 1.0, 0.1, 0.0),
        lambda: measure.duty_cycle(t, v, 0.5, 0.0, 0.5),
        lambda: measure.edge_spacing_error(t, v, v, 0.5, 0.0, 0.5),
        lambda: measure.delay(t, v, v, 0.5, 0.5, "rise", "rise", 0.0, 0.5),
    ]
    for call in calls:
        with pytest.raises(MeasureError):
            call()


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# crossings

def test_crossings_interpolate_each_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_crossings_count_a_touch_of_the_level_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(t, np.array([0.0, 0.5, 0.0, 0.0]), 0.5, "both").size == 0
    assert measure.crossings(t, np.array([0.0, 0.5, 1.0, 1.0]), 0.5, "both") == pytest.approx([1.0])


def test_crossings_none_is_empty():
    assert measure.crossings(GOOD_T, GOOD_V, 2.0, "both").size == 0


@pytest.mark.parametrize("edge", ["up", "rising", None])
def test_crossings_unknown_edge_raises(edge):
    with pytest.raises(MeasureError):
        measure.crossings(GOOD_T, GOOD_V, 0.5, edge)


# sample

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, -10.0])
    assert measure.sample(t, v, [0.5, 1.5, 2.0, 0.0]) == pytest.approx([5.0, 0.0, -10.0, 0.0])


@pytest.mark.parametrize("times", [[2.5], [-0.1], [0.5, 2.1], [np.nan], []])
def test_sample_outside_raises(times):
    with pytest.raises(MeasureError):
        measure.sample(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), times)


# eye

EYE_VALUES = np.array([0.30, -0.20, 0.25, -0.10, 0.28, -0.15])
EYE_BITS = np.array([1, 0, 1, 0, 1, 0])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_eye_opening_takes_the_inner_values(order):
    assert measure.eye_opening(EYE_VALUES[order], EYE_BITS[order]) == pytest.approx(0.35)


def test_eye_opening_with_classes_swapped_is_negative():
    assert measure.eye_opening(EYE_VALUES, 1 - EYE_BITS) == pytest.approx(-0.5)


def test_eye_opening_takes_boolean_bits():
    assert measure.eye_opening(EYE_VALUES, EYE_BITS == 1) == pytest.approx(0.35)


@pytest.mark.parametrize("values, bits", [
    (EYE_VALUES, np.ones(6, dtype=int)),
    (EYE_VALUES, np.zeros(6, dtype=int)),
    (EYE_VALUES[:5], EYE_BITS),
    (np.array([0.3, np.nan, 0.25, -0.1, 0.28, -0.15]), EYE_BITS),
    (EYE_VALUES, np.array([1, 0, 2, 0, 1, 0])),
    (EYE_VALUES, EYE_BITS.astype(float)),
    (np.array([]), np.array([], dtype=int)),
])
def test_eye_opening_bad_input_raises(values, bits):
    with pytest.raises(MeasureError):
        measure.eye_opening(values, bits)


# bit comparison

SENT = prbs7(60)


def test_compare_bits_finds_the_offset():
    assert measure.compare_bits(SENT[3:43], SENT, 10) == (0, 3)
    assert measure.compare_bits(SENT[:40], SENT, 10) == (0, 0)
    assert measure.compare_bits(SENT[7:47], SENT, 10) == (0, 7)


def test_compare_bits_counts_errors():
    received = SENT[3:43].copy()
    received[[5, 20, 33]] ^= 1
    assert measure.compare_bits(received, SENT, 10) == (3, 3)


def test_compare_bits_misses_an_offset_past_max_offset():
    errors, offset = measure.compare_bits(SENT[3:43], SENT, 2)
    assert offset <= 2 and errors > 0


def test_compare_bits_tries_only_offsets_that_fit():
    # sent is 43 long, so offsets past 3 cannot be compared in full
    assert measure.compare_bits(SENT[3:43], SENT[:43], 10) == (0, 3)
    errors, offset = measure.compare_bits(SENT[3:43], SENT[:42], 10)
    assert offset <= 2 and errors > 0


def test_compare_bits_tie_takes_the_smallest_offset():
    sent = np.array([0, 1, 0, 1, 0, 1, 0])
    assert measure.compare_bits(np.array([0, 1, 0]), sent, 4) == (0, 0)
    assert measure.compare_bits(np.array([1, 0, 1]), sent, 4) == (0, 1)


@pytest.mark.parametrize("received, sent, max_offset", [
    (SENT[:40], SENT[:39], 5),
    (np.array([], dtype=int), SENT, 5),
    (SENT[:40], SENT, -1),
    (SENT[:40] * 2, SENT, 5),
    (SENT[:40], SENT.astype(float), 5),
])
def test_compare_bits_bad_input_raises(received, sent, max_offset):
    with pytest.raises(MeasureError):
        measure.compare_bits(received, sent, max_offset)


# averages and integrals

RAMP_T = np.array([0.0, 1.0, 2.0, 3.0])
RAMP_V = np.array([0.0, 2.0, 2.0, 8.0])


def test_mean_between_includes_partial_intervals():
    assert measure.mean_between(RAMP_T, RAMP_V, 0.5, 2.5) == pytest.approx(2.25)
    assert measure.mean_between(RAMP_T, RAMP_V, 0.0, 3.0) == pytest.approx(8.0 / 3.0)
    assert measure.mean_between(RAMP_T, RAMP_V, 2.25, 2.75) == pytest.approx(5.0)


def test_energy_between_integrates_power():
    assert measure.energy_between(RAMP_T, RAMP_V, 0.5, 2.5) == pytest.approx(4.5)
    t = np.array([0.0, 1e-9, 4e-9])
    power = np.array([2e-3, 2e-3, 2e-3])
    assert measure.energy_between(t, power, 1e-9, 3e-9) == pytest.approx(4e-12)


@pytest.mark.parametrize("t0, t1", [(-0.5, 2.0), (0.5, 3.5), (2.0, 2.0), (2.0, 1.0), (np.nan, 2.0)])
def test_integral_window_outside_raises(t0, t1):
    with pytest.raises(MeasureError):
        measure.mean_between(RAMP_T, RAMP_V, t0, t1)
    with pytest.raises(MeasureError):
        measure.energy_between(RAMP_T, RAMP_V, t0, t1)


# settling

SETTLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
SETTLE_V = np.array([0.0, 0.6, 1.2, 0.9, 1.02, 1.0])
ENTRY = 3.0 + 0.05 / 0.12


def test_settling_time_takes_the_last_entry():
    assert measure.settling_time(SETTLE_T, SETTLE_V, 1.0, 0.05, 0.0) == pytest.approx(ENTRY)
    assert measure.settling_time(SETTLE_T, SETTLE_V, 1.0, 0.05, 0.5) == pytest.approx(ENTRY - 0.5)


def test_settling_time_from_above():
    assert measure.settling_time(SETTLE_T, 2.0 - SETTLE_V, 1.0, 0.05, 0.0) == pytest.approx(ENTRY)
    assert measure.settling_time(SETTLE_T, -SETTLE_V, -1.0, 0.05, 0.0) == pytest.approx(ENTRY)


def test_settling_time_never_settled_is_the_run():
    v = np.array([0.0, 0.6, 1.2, 0.9, 1.02, 1.1])
    assert measure.settling_time(SETTLE_T, v, 1.0, 0.05, 0.0) == pytest.approx(5.0)
    assert measure.settling_time(SETTLE_T, v, 1.0, 0.05, 1.0) == pytest.approx(4.0)


def test_settling_time_inside_from_start_is_zero():
    v = np.array([0.0, 1.0, 1.01, 0.99, 1.02, 1.0])
    assert measure.settling_time(SETTLE_T, v, 1.0, 0.05, 1.0) == 0.0
    assert measure.settling_time(SETTLE_T, v, 1.0, 0.05, 0.5) == pytest.approx(0.45)


@pytest.mark.parametrize("tolerance, start", [(0.0, 0.0), (-0.05, 0.0), (0.05, -1.0), (0.05, 5.0), (0.05, 6.0)])
def test_settling_time_bad_input_raises(tolerance, start):
    with pytest.raises(MeasureError):
        measure.settling_time(SETTLE_T, SETTLE_V, 1.0, tolerance, start)


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.45, 0.55, 0.60])
def test_duty_cycle_of_a_clock(duty):
    t, v = clock(duty)
    assert measure.duty_cycle(t, v, 0.5, 1.0e-9, 12.0e-9) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_at_another_level():
    t, v = clock(0.40, high=1.2)
    assert measure.duty_cycle(t, v, 0.6, 0.0, t[-1]) == pytest.approx(0.40, abs=1e-9)

    # a quarter of the swing is crossed a quarter edge earlier on the rise and later on the fall
    t, v = clock(0.40)
    assert measure.duty_cycle(t, v, 0.25, 0.0, t[-1]) == pytest.approx(0.40 + EDGE / 2 / PERIOD, abs=1e-9)
    assert measure.duty_cycle(t, v, 0.75, 0.0, t[-1]) == pytest.approx(0.40 - EDGE / 2 / PERIOD, abs=1e-9)


def test_duty_cycle_on_a_fine_grid():
    t, (v,) = on_grid(clock(0.40))
    assert measure.duty_cycle(t, v, 0.5, 2.0e-9, 11.1e-9) == pytest.approx(0.40, abs=1e-9)


def test_duty_cycle_of_a_stopped_clock():
    t = np.linspace(0.0, 10e-9, 11)
    assert measure.duty_cycle(t, np.full(11, 1.2), 0.6, 1e-9, 9e-9) == 1.0
    assert measure.duty_cycle(t, np.zeros(11), 0.6, 1e-9, 9e-9) == 0.0

    # one rising edge only
    late_rise = np.where(t >= 7e-9, 1.2, 0.0)
    early_rise = np.where(t >= 2e-9, 1.2, 0.0)
    assert measure.duty_cycle(t, late_rise, 0.6, 1e-9, 9e-9) == 0.0
    assert measure.duty_cycle(t, early_rise, 0.6, 1e-9, 9e-9) == 1.0


def test_duty_cycle_window_outside_raises():
    t, v = clock(0.5)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.5, -1e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.5, 5e-9, 1.0)


# edge spacing

def pair(skew, duty=0.5):
    t, (clk, clkb) = on_grid(clock(duty), clock(duty, skew=PERIOD / 2 + skew))
    return t, clk, clkb


@pytest.mark.parametrize("skew", [0.03 * PERIOD, -0.03 * PERIOD])
def test_edge_spacing_error_is_a_magnitude(skew):
    t, clk, clkb = pair(skew)
    assert measure.edge_spacing_error(t, clk, clkb, 0.5, 0.0, t[-1]) == pytest.approx(0.03, abs=1e-6)


def test_edge_spacing_error_follows_the_clock_duty():
    # clkb as the complement of a 45% clk rises when clk falls
    t, (clk, clkb) = on_grid(clock(0.45), clock(0.45, invert=True))
    assert measure.edge_spacing_error(t, clk, clkb, 0.5, 0.0, t[-1]) == pytest.approx(0.05, abs=1e-6)
    assert measure.edge_spacing_error(t, clkb, clk, 0.5, 0.0, t[-1]) == pytest.approx(0.05, abs=1e-6)


def test_edge_spacing_error_of_matched_clocks_is_zero():
    t, clk, clkb = pair(0.0)
    assert measure.edge_spacing_error(t, clk, clkb, 0.5, 1.0e-9, 12.0e-9) == pytest.approx(0.0, abs=1e-9)


def test_edge_spacing_error_of_a_stopped_clock():
    t, clk, clkb = pair(0.0)
    flat = np.zeros_like(t)
    assert measure.edge_spacing_error(t, flat, clkb, 0.5, 0.0, t[-1]) == 0.5
    assert measure.edge_spacing_error(t, clk, flat, 0.5, 0.0, t[-1]) == 0.5

    # clkb stops half way, or misses one pulse
    halted = np.where(t < 6e-9, clkb, 0.0)
    assert measure.edge_spacing_error(t, clk, halted, 0.5, 0.0, t[-1]) == 0.5
    skipped = np.where((t > 5e-9) & (t < 7e-9), 0.0, clkb)
    assert measure.edge_spacing_error(t, clk, skipped, 0.5, 0.0, t[-1]) == 0.5


# delay

DELAY = 123e-12


def delayed_pair(duty=0.40):
    t, (a, b) = on_grid(clock(duty), clock(duty, high=1.2, skew=DELAY, invert=True))
    return t, a, b


def test_delay_between_chosen_edges():
    t, a, b = delayed_pair()
    window = (1.0e-9, 10.0e-9)
    assert measure.delay(t, a, b, 0.5, 0.6, "rise", "fall", *window) == pytest.approx(DELAY, abs=PS)
    assert measure.delay(t, a, b, 0.5, 0.6, "fall", "rise", *window) == pytest.approx(DELAY, abs=PS)
    assert measure.delay(t, a, b, 0.5, 0.6, "rise", "rise", *window) == pytest.approx(
        DELAY + 0.40 * PERIOD, abs=PS)
    assert measure.delay(t, a, b, 0.5, 0.6, "fall", "fall", *window) == pytest.approx(
        DELAY + 0.60 * PERIOD, abs=PS)


def test_delay_uses_each_level():
    t, a, b = delayed_pair()
    window = (1.0e-9, 10.0e-9)
    assert measure.delay(t, a, b, 0.5, 0.3, "rise", "fall", *window) == pytest.approx(
        DELAY + EDGE / 4, abs=PS)
    assert measure.delay(t, a, b, 0.25, 0.6, "rise", "fall", *window) == pytest.approx(
        DELAY + EDGE / 4, abs=PS)


def test_delay_missing_edges_raise():
    t, a, b = delayed_pair()
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.delay(t, flat, b, 0.5, 0.6, "rise", "fall", 1.0e-9, 10.0e-9)
    with pytest.raises(MeasureError):
        measure.delay(t, a, flat, 0.5, 0.6, "rise", "fall", 1.0e-9, 10.0e-9)
    with pytest.raises(MeasureError):
        measure.delay(t, a, b, 0.5, 0.6, "rise", "fall", 1.0e-9, 1.0)


def clock_pair(duty, period=1.6e-9, cycles=8, edge=40e-12):
    corners_t, corners_v = [0.0], [0.0]
    for n in range(cycles):
        rise, fall = n * period + 0.2e-9, n * period + 0.2e-9 + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    t = np.linspace(0, cycles * period, cycles * 400, endpoint=False)
    clk = np.interp(t, corners_t, corners_v)
    return t, clk, 1.0 - clk


def test_cycle_spacing_errors_known_duty():
    t, clk, clkb = clock_pair(0.45)
    times, errors = measure.cycle_spacing_errors(t, clk, clkb, 0.5)
    assert times.size == errors.size >= 6
    assert np.allclose(errors, 0.05, atol=2e-3)


def test_cycle_spacing_errors_both_sides_are_magnitudes():
    low = measure.cycle_spacing_errors(*clock_pair(0.40), 0.5)[1]
    high = measure.cycle_spacing_errors(*clock_pair(0.60), 0.5)[1]
    assert np.allclose(low, 0.10, atol=2e-3) and np.allclose(high, 0.10, atol=2e-3)


def test_cycle_spacing_errors_missing_clkb_rise_counts_half():
    t, clk, clkb = clock_pair(0.5)
    clkb = np.where((t > 3.3e-9) & (t < 5.1e-9), 0.0, clkb)
    times, errors = measure.cycle_spacing_errors(t, clk, clkb, 0.5)
    assert np.max(errors) == 0.5 and np.sum(errors == 0.5) == 1


def test_cycle_spacing_errors_stopped_clock_raises():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasureError):
        measure.cycle_spacing_errors(t, np.zeros_like(t), np.ones_like(t), 0.5)


def data_and_clock(data_delay, period=1.6e-9, cycles=10, edge=40e-12):
    """A clock rising at n * period and data toggling data_delay after each clock rise."""
    clock_t, clock_v, data_t, data_v = [0.0], [0.0], [0.0], [0.0]
    level = 0.0
    for n in range(1, cycles):
        rise = n * period
        clock_t += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        clock_v += [0.0, 1.0, 1.0, 0.0]
        change = rise + data_delay
        data_t += [change - edge / 2, change + edge / 2]
        data_v += [level, 1.0 - level]
        level = 1.0 - level
    t = np.linspace(0, cycles * period, cycles * 800)
    return t, np.interp(t, data_t, data_v), np.interp(t, clock_t, clock_v)


def test_setup_hold_known_margins():
    t, data, clock = data_and_clock(0.3e-9)
    setup, hold = measure.setup_hold(t, data, clock, 0.5, "rise", 2e-9, 14e-9)
    assert setup == pytest.approx(1.3e-9, abs=5e-12)
    assert hold == pytest.approx(0.3e-9, abs=5e-12)


def test_setup_hold_falling_edge():
    t, data, clock = data_and_clock(1.0e-9)
    setup, hold = measure.setup_hold(t, data, clock, 0.5, "fall", 2e-9, 14e-9)
    assert setup == pytest.approx(1.4e-9, abs=5e-12)
    assert hold == pytest.approx(0.2e-9, abs=5e-12)
    setup, hold = measure.setup_hold(t, data, clock, 0.5, "rise", 2e-9, 14e-9)
    assert setup == pytest.approx(0.6e-9, abs=5e-12)
    assert hold == pytest.approx(1.0e-9, abs=5e-12)


def test_setup_hold_picks_the_smallest_in_either_order():
    t, data, clock = data_and_clock(0.3e-9)
    late = np.where(t > 8e-9, np.interp(t - 0.2e-9, t, data), data)
    setup, hold = measure.setup_hold(t, late, clock, 0.5, "rise", 2e-9, 14e-9)
    assert hold == pytest.approx(0.3e-9, abs=5e-12) and setup == pytest.approx(1.1e-9, abs=5e-12)
    early = np.where(t < 8e-9, np.interp(t - 0.2e-9, t, data), data)
    setup, hold = measure.setup_hold(t, early, clock, 0.5, "rise", 2e-9, 14e-9)
    assert hold == pytest.approx(0.3e-9, abs=5e-12) and setup == pytest.approx(1.1e-9, abs=5e-12)


def test_setup_hold_needs_edges_and_data():
    t, data, clock = data_and_clock(0.3e-9)
    with pytest.raises(MeasureError):
        measure.setup_hold(t, np.zeros_like(t), clock, 0.5, "rise", 2e-9, 14e-9)
    with pytest.raises(MeasureError):
        measure.setup_hold(t, data, np.zeros_like(t), 0.5, "rise", 2e-9, 14e-9)


# held excursion beyond the rails

RAIL = 1.2
HOLD = 400e-12


def plateau(level, spike=0.0):
    """At the rail, then 0.6 ns at level with a 100 ps triangular spike on top, then back at the rail."""
    t = np.array([0.0, 1e-9, 1.05e-9, 1.2e-9, 1.25e-9, 1.3e-9, 1.65e-9, 1.7e-9, 3e-9])
    v = np.array([RAIL, RAIL, level, level, level + spike, level, level, RAIL, RAIL])
    return t, v


def test_held_excursion_of_a_plateau_above_vdd():
    t, v = plateau(RAIL + 0.08, spike=0.3)
    assert measure.held_excursion(t, v, 0.0, RAIL, HOLD, 0.0, 3e-9) == pytest.approx(0.08, abs=1e-6)


def test_held_excursion_of_a_plateau_below_vss():
    t, v = plateau(RAIL + 0.08, spike=0.3)
    assert measure.held_excursion(t, RAIL - v, 0.0, RAIL, HOLD, 0.0, 3e-9) == pytest.approx(0.08, abs=1e-6)


def test_held_excursion_counts_a_short_hold_on_the_spike():
    # the spike is 0.3 V high and 100 ps wide at its base; a 50 ps hold keeps its upper half
    t, v = plateau(RAIL + 0.08, spike=0.3)
    assert measure.held_excursion(t, v, 0.0, RAIL, 50e-12, 0.0, 3e-9) == pytest.approx(0.08 + 0.15, abs=1e-6)


def test_held_excursion_ignores_an_overshoot_shorter_than_the_hold():
    t = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 3e-9])
    v = np.array([RAIL, RAIL, RAIL + 0.3, RAIL, RAIL])
    assert measure.held_excursion(t, v, 0.0, RAIL, HOLD, 0.0, 3e-9) == 0.0


def test_held_excursion_inside_the_rails_is_zero():
    t, v = plateau(RAIL - 0.08)
    assert measure.held_excursion(t, v, 0.0, RAIL, HOLD, 0.0, 3e-9) == 0.0


def test_held_excursion_reads_only_the_window():
    t, v = plateau(RAIL + 0.08)
    assert measure.held_excursion(t, v, 0.0, RAIL, HOLD, 1.8e-9, 3e-9) == 0.0


@pytest.mark.parametrize("first, second", [(RAIL + 0.03, -0.06), (-0.06, RAIL + 0.03)])
def test_held_excursion_takes_the_larger_side(first, second):
    t = np.array([0.0, 1e-9, 1.01e-9, 1.8e-9, 1.81e-9, 2e-9, 2.01e-9, 2.8e-9, 2.81e-9, 4e-9])
    v = np.array([RAIL, RAIL, first, first, RAIL, RAIL, second, second, RAIL, RAIL])
    assert measure.held_excursion(t, v, 0.0, RAIL, HOLD, 0.0, 4e-9) == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_worst_excursion_picks_the_largest_signal(names):
    t, small = plateau(RAIL + 0.05)
    _, large = plateau(RAIL + 0.08)
    signals = {names[0]: small, names[1]: large}
    value, name = measure.worst_excursion(t, signals, 0.0, RAIL, HOLD, 0.0, 3e-9)
    assert value == pytest.approx(0.08, abs=1e-6)
    assert name == names[1]


@pytest.mark.parametrize("low, high, hold, t0, t1", [
    (RAIL, 0.0, HOLD, 0.0, 3e-9),
    (0.0, np.nan, HOLD, 0.0, 3e-9),
    (0.0, RAIL, 0.0, 0.0, 3e-9),
    (0.0, RAIL, -HOLD, 0.0, 3e-9),
    (0.0, RAIL, 2e-9, 1.5e-9, 3e-9),
    (0.0, RAIL, HOLD, 0.0, 4e-9),
])
def test_held_excursion_bad_settings_raise(low, high, hold, t0, t1):
    t, v = plateau(RAIL + 0.08)
    with pytest.raises(MeasureError):
        measure.held_excursion(t, v, low, high, hold, t0, t1)


def test_held_excursion_garbled_waveform_raises():
    t, v = plateau(RAIL + 0.08)
    with pytest.raises(MeasureError):
        measure.held_excursion(t, np.where(t > 2e-9, np.nan, v), 0.0, RAIL, HOLD, 0.0, 3e-9)
    with pytest.raises(MeasureError):
        measure.held_excursion(t, v[:-1], 0.0, RAIL, HOLD, 0.0, 3e-9)


def test_worst_excursion_without_signals_raises():
    t, _ = plateau(RAIL)
    with pytest.raises(MeasureError):
        measure.worst_excursion(t, {}, 0.0, RAIL, HOLD, 0.0, 3e-9)
