import numpy as np
import pytest

from abateslicer import model, prbs

UI = model.UI


def cursor_pulse(cursors, peak=5 * UI):
    """A pulse whose samples at peak + k UI are the given cursors (k from -1), linear in between."""
    k = np.arange(-1, len(cursors) - 1)
    t = np.concatenate(([0.0, peak - 2 * UI], peak + k * UI, [peak + (len(cursors) - 1) * UI]))
    v = np.concatenate(([0.0, 0.0], cursors, [0.0]))
    fine = np.linspace(0, t[-1], int(round(t[-1] / 1e-12)) + 1)
    return model.Pulse(fine, np.interp(fine, t, v))


def test_worst_eye_sums_the_residual_isi():
    pulse = cursor_pulse([0.01, 0.20, 0.08, 0.03, -0.02])
    assert model.worst_eye(pulse, 5 * UI, (0.0, 0.0)) == pytest.approx(2 * (0.20 - 0.14), abs=1e-4)
    assert model.worst_eye(pulse, 5 * UI, (0.08, 0.03)) == pytest.approx(2 * (0.20 - 0.03), abs=1e-4)
    assert model.worst_eye(pulse, 5 * UI, (-0.08, 0.0)) == pytest.approx(2 * (0.20 - 0.22), abs=1e-4)


def test_dfe_codes_pick_the_nearest_weight_in_either_order():
    pulse = cursor_pulse([0.0, 0.20, 0.08, 0.03])
    up = np.linspace(0, 0.16, 64)
    down = up[::-1]
    code1, _, taps = model.dfe_codes(pulse, 5 * UI, up, np.linspace(0, 0.06, 32))
    assert abs(taps[0] - 0.08) <= 0.16 / 63 / 2 + 1e-12 and code1 == int(np.argmin(np.abs(up - 0.08)))
    code1, _, taps = model.dfe_codes(pulse, 5 * UI, down, np.linspace(0, 0.06, 32))
    assert code1 == int(np.argmin(np.abs(down - 0.08))) and abs(taps[0] - 0.08) < 0.0013


def test_prbs_levels_match_the_superposed_waveform():
    pulse = cursor_pulse([0.01, 0.20, 0.08, 0.03, -0.02])
    bits = prbs.prbs7(200)
    index = np.arange(20, 150)
    phase = 5 * UI
    levels = model.prbs_levels(pulse, phase, bits, (0.05, 0.01), index)
    waveform = model.superpose(pulse, bits, 0.0, index * UI + phase)
    symbols = 2 * bits - 1
    assert np.allclose(levels, waveform - 0.05 * symbols[index - 1] - 0.01 * symbols[index - 2], atol=1e-9)


def triangle(start, rise, fall, peak=0.2):
    """A pulse narrower than one UI, so no phase sees ISI, rising over rise and falling over fall."""
    t = np.arange(0, 12e-9, 1e-12)
    return model.Pulse(t, np.interp(t, [start, start + rise, start + rise + fall], [0.0, peak, 0.0]))


def test_fixed_codes_give_the_edges_of_an_asymmetric_pulse():
    pulse = triangle(3e-9, 200e-12, 500e-12)
    taps = (0.02, 0.01)
    opening = model.horizontal_opening(pulse, taps, 0.012, 0.0)

    # the held taps are pure ISI here, so the eye needs peak * share above its floor on either slope
    floor = 0.012 + model.Q_1E12 * model.NOISE_RMS + 0.03
    share = floor / 0.2
    left, right = 3e-9 + 200e-12 * share, 3e-9 + 200e-12 + 500e-12 * (1 - share)
    assert opening.left == pytest.approx(left, abs=0.05e-12)
    assert opening.right == pytest.approx(right, abs=0.05e-12)
    assert opening.phase == pytest.approx((left + right) / 2, abs=0.05e-12)
    half_width = (right - left) / 2
    assert opening.margin_ui == pytest.approx((half_width - model.Q_1E12 * model.JITTER_RMS) / UI, abs=1e-6)

    # taps of zero open the eye wider on both sides, and the instant is not the peak
    free = model.horizontal_opening(pulse, (0.0, 0.0), 0.012, 0.0)
    assert free.left < opening.left and free.right > opening.right
    assert abs(opening.phase - pulse.peak_phase()) > 50e-12


def test_an_early_peak_keeps_its_main_cursor_in_the_phase_sweep():
    pulse = triangle(0.2e-9, 100e-12, 300e-12)
    k, h = pulse.cursors(-0.3e-9, 3)
    assert k[0] == 0 and h[0] == 0.0
    assert model.horizontal_opening(pulse, (0.0, 0.0), 0.012, 0.0).margin_ui > 0.1


def test_margin_loses_the_full_duty_spacing():
    t = np.arange(0, 12e-9, 1e-12)
    pulse = model.Pulse(t, 0.2 * np.exp(-((t - 4e-9) / 0.5e-9) ** 2))
    clean = model.horizontal_opening(pulse, (0.05, 0.01), 0.012, 0.0)
    spaced = model.horizontal_opening(pulse, (0.05, 0.01), 0.012, 0.02 * 2 * UI)
    assert clean.margin_ui - spaced.margin_ui == pytest.approx(0.04, abs=1e-9)
    assert clean.left < clean.phase < clean.right


def test_a_closed_eye_has_no_margin():
    t = np.arange(0, 12e-9, 1e-12)
    pulse = model.Pulse(t, 0.005 * np.exp(-((t - 4e-9) / 0.5e-9) ** 2))
    opening = model.horizontal_opening(pulse, (0.0, 0.0), 0.012, 0.0)
    assert opening.margin_ui == 0.0


def test_choose_takes_the_wider_code_in_either_order():
    narrow, wide = triangle(3e-9, 100e-12, 200e-12), triangle(3e-9, 200e-12, 500e-12)
    weights = np.linspace(0, 0.16, 64), np.linspace(0, 0.06, 32)
    for pulses, winner in (({0: narrow, 1: wide}, 1), ({0: wide, 1: narrow}, 0)):
        best = model.choose(pulses, *weights, 0.012, 0.0)
        assert best.code == winner
        assert best.tap_codes == (0, 0)


def test_bad_pulses_and_short_bit_records_fail():
    with pytest.raises(model.ModelError):
        model.Pulse([0.0, 1e-9], [0.0, np.nan])
    with pytest.raises(model.ModelError):
        model.Pulse([1e-9, 0.0], [0.0, 1.0])
    pulse = cursor_pulse([0.01, 0.20, 0.08])
    with pytest.raises(model.ModelError):
        model.prbs_levels(pulse, 5 * UI, prbs.prbs7(20), (0.0, 0.0), np.arange(0, 20))


def tanh_transfer(gain, limit, offset=0.0, step=2e-3, span=0.6):
    """A stage that saturates at +/-limit: F(v) = limit tanh(gain v / limit) + offset."""
    v = np.arange(-span, span + step / 2, step)
    return model.Transfer(v, limit * np.tanh(gain * v / limit) + offset)


def test_transfer_gain_and_compression_of_a_tanh_stage():
    transfer = tanh_transfer(1.25, 0.27)
    assert transfer.gain_v_per_v == pytest.approx(1.25, rel=2e-3)
    assert model.compressed_v(0.27, transfer) == pytest.approx(0.27 * np.tanh(1.0), rel=2e-3)
    assert model.compressed_v(-0.27, transfer) == pytest.approx(-0.27 * np.tanh(1.0), rel=2e-3)
    assert model.compressed_v(0.01, transfer) == pytest.approx(0.01, rel=2e-3)
    assert model.compression_pct(0.27 / 1.25, transfer) == pytest.approx(100 * (1 - np.tanh(1.0)), abs=0.2)
    levels = np.array([-0.25, -0.1, 0.0, 0.05, 0.2, 0.26])
    assert np.allclose(model.compressed_v(model.linearised_v(levels, transfer), transfer), levels, atol=1e-5)
    assert model.linearised_v(0.2, transfer) == pytest.approx(0.27 * np.arctanh(0.2 / 0.27), rel=2e-3)


def test_transfer_offset_is_taken_out_and_a_falling_end_is_dropped():
    v = np.arange(-0.6, 0.601, 2e-3)
    output = 0.27 * np.tanh(1.25 * v / 0.27) + 0.004
    output[v > 0.5] -= 1e-4 * (v[v > 0.5] - 0.5) / 2e-3
    transfer = model.Transfer(v, output)
    assert model.compressed_v(0.0, transfer) == pytest.approx(0.0, abs=1e-9)
    assert transfer.input_v[-1] == pytest.approx(0.5, abs=2e-3)
    assert model.linearised_v(0.27, transfer) == pytest.approx(1.25 * 0.5, rel=1e-2)


def test_garbled_transfers_fail():
    v = np.linspace(-0.3, 0.3, 61)
    for bad in ([np.nan] + list(v[1:]), v[::-1]):
        with pytest.raises(model.ModelError):
            model.Transfer(bad, np.tanh(v))
    with pytest.raises(model.ModelError):
        model.Transfer(v, np.tanh(v)[:-1])
    with pytest.raises(model.ModelError):
        model.Transfer(v + 0.31, np.tanh(v))
    with pytest.raises(model.ModelError):
        model.Transfer(v, -np.tanh(v))
    with pytest.raises(model.ModelError):
        model.Transfer(v, np.zeros_like(v))


def test_prbs_levels_compress_the_superposed_cursors_before_the_taps():
    pulse = cursor_pulse([0.0, 0.20, 0.08])
    bits = prbs.prbs7(100)
    index = np.arange(10, 90)
    symbols = 2 * bits - 1
    transfer = tanh_transfer(1.0, 0.3)
    levels = model.prbs_levels(pulse, 5 * UI, bits, (0.05, 0.0), index, transfer)

    # linearised cursors 0.3 atanh(h / 0.3), superposed, then 0.3 tanh(x / 0.3), then the tap
    h0, h1 = 0.3 * np.arctanh(0.20 / 0.3), 0.3 * np.arctanh(0.08 / 0.3)
    expected = 0.3 * np.tanh((h0 * symbols[index] + h1 * symbols[index - 1]) / 0.3) - 0.05 * symbols[index - 1]
    assert np.allclose(levels, expected, atol=2e-4)
    same = (symbols[index] == 1) & (symbols[index - 1] == 1)
    assert levels[same][0] == pytest.approx(0.3 * np.tanh(1.0778) - 0.05, abs=1e-3)

    # a stage far from its limit leaves the linear levels
    wide = tanh_transfer(1.0, 30.0, span=3.0, step=1e-2)
    assert np.allclose(model.prbs_levels(pulse, 5 * UI, bits, (0.05, 0.0), index, wide),
                       model.prbs_levels(pulse, 5 * UI, bits, (0.05, 0.0), index), atol=1e-4)
