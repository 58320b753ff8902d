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


def test_margin_loses_the_full_duty_spacing():
    t = np.arange(0, 12e-9, 1e-12)
    pulse = model.Pulse(t, 0.2 * np.exp(-((t - 4e-9) / 0.5e-9) ** 2))
    weights = np.linspace(0, 0.16, 64), np.linspace(0, 0.06, 32)
    clean = model.horizontal_opening(pulse, *weights, 0.012, 0.0)
    spaced = model.horizontal_opening(pulse, *weights, 0.012, 0.02 * 2 * UI)
    assert clean.margin_ui - spaced.margin_ui == pytest.approx(0.04, abs=1e-9)
    assert clean.left < clean.phase < clean.right


def test_a_closed_eye_has_no_margin():
    t = np.arange(0, 12e-9, 1e-12)
    pulse = model.Pulse(t, 0.005 * np.exp(-((t - 4e-9) / 0.5e-9) ** 2))
    opening = model.horizontal_opening(pulse, np.zeros(64), np.zeros(32), 0.012, 0.0)
    assert opening.margin_ui == 0.0


def test_bad_pulses_and_short_bit_records_fail():
    with pytest.raises(model.ModelError):
        model.Pulse([0.0, 1e-9], [0.0, np.nan])
    with pytest.raises(model.ModelError):
        model.Pulse([1e-9, 0.0], [0.0, 1.0])
    pulse = cursor_pulse([0.01, 0.20, 0.08])
    with pytest.raises(model.ModelError):
        model.prbs_levels(pulse, 5 * UI, prbs.prbs7(20), (0.0, 0.0), np.arange(0, 20))
