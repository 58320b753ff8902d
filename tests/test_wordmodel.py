import json

import numpy as np
import pytest

from abateslicer import model, prbs, wordmodel

UI = model.UI
PHASE = 3e-9


def cursor_pulse(h0, h1=0.0):
    """Main cursor h0 at PHASE and h1 one UI later, linear in between and zero beyond."""
    t = np.arange(0, 12e-9, 1e-12)
    return model.Pulse(t, np.interp(t, [PHASE - UI, PHASE, PHASE + UI, PHASE + 2 * UI], [0.0, h0, h1, 0.0]))


def table(h0=0.2, h1=0.0, step=1e-3):
    pulses = {code: cursor_pulse(h0 - 0.005 * code, h1) for code in range(16)}
    return wordmodel.make_table("tt", "long", PHASE, pulses, np.linspace(0, 0.063, 64), np.linspace(0, 0.031, 32),
                                [0, 16, 31], [0.0, 0.16, 0.31], step)


def codes(**changes):
    base = {"ctle": 0, "tap1": 0, "tap2": 0, "thr": 0, "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0,
            "cal": 0}
    return base | changes


def run(word_model, settings, words):
    data, error = zip(*(word_model.step(settings) for _ in range(words)))
    return np.concatenate(data), np.concatenate(error)


def test_a_clean_channel_returns_the_sent_bits():
    word_model = wordmodel.WordModel(table(), seed=3, noise_v=0.0)
    data, error = run(word_model, codes(thr=10), 20)
    assert np.array_equal(data, np.array(word_model.sent))
    assert np.array_equal(data[:127], prbs.prbs7(127))

    # dlev at 100 mV sits under every one of 200 mV
    assert np.array_equal(error, data)


def test_tap1_cancels_its_cursor_and_full_taps_flip_bits():
    cancelled = wordmodel.WordModel(table(h0=0.05, h1=0.04), noise_v=0.0)
    data, _ = run(cancelled, codes(tap1=40), 20)
    assert np.array_equal(data, np.array(cancelled.sent))

    # with h1 at 40 mV and no tap a 50 mV cursor still wins, while full taps overcancel by 54 mV
    plain = wordmodel.WordModel(table(h0=0.05, h1=0.04), noise_v=0.0)
    data, _ = run(plain, codes(), 20)
    assert np.array_equal(data, np.array(plain.sent))
    over = wordmodel.WordModel(table(h0=0.05, h1=0.04), noise_v=0.0)
    data, _ = run(over, codes(tap1=63, tap2=31), 20)
    assert not np.array_equal(data, np.array(over.sent))


def test_offset_and_trim_in_calibration():
    word_model = wordmodel.WordModel(table(step=1e-3), noise_v=0.0, offsets_v={"de": 5.5e-3},
                                     ctle_offset_v={"do": -1e-3})
    data, _ = run(word_model, codes(cal=1), 4)
    assert np.all(data[1::2] == 1) and np.all(data[0::2] == 0)

    # a positive trim raises the threshold: 6 steps cancel 5.5 mV on the even slicer
    data, _ = run(word_model, codes(cal=1, trim_de=6, ctle=4, trim_do=-5), 4)
    assert np.all(data[1::2] == 0) and np.all(data[0::2] == 1)
    residual = word_model.residual_offsets(codes(ctle=4, trim_de=6, trim_do=-5))
    assert residual["de"] == pytest.approx(-0.5e-3) and residual["do"] == pytest.approx(1e-3)


def test_a_tap_dependent_offset_moves_with_tap1_alone():
    word_model = wordmodel.WordModel(table(), noise_v=0.0, tap_offset_v={"ee": 0.2e-3})
    residual = word_model.residual_offsets(codes(tap1=10, tap2=31))
    assert residual["ee"] == pytest.approx(2e-3) and residual["de"] == pytest.approx(0.0)


def test_noise_is_seeded():
    first = run(wordmodel.WordModel(table(), seed=7, offsets_v={"de": 0.2}), codes(cal=1), 8)
    second = run(wordmodel.WordModel(table(), seed=7, offsets_v={"de": 0.2}), codes(cal=1), 8)
    other = run(wordmodel.WordModel(table(), seed=8, offsets_v={"de": 0.2}), codes(cal=1), 8)
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert not all(np.array_equal(a, b) for a, b in zip(first, other))


def test_capture_ports_follow_the_word_order():
    bits = np.zeros(16, dtype=int)
    bits[[0, 3, 8, 15]] = 1
    assert wordmodel.capture_ports(bits) == [{"qde": 0b0010, "qdo": 0b0001}, {"qde": 0b1000, "qdo": 0b0001}]
    with pytest.raises(wordmodel.TableError):
        wordmodel.capture_ports(np.full(16, 2))
    with pytest.raises(wordmodel.TableError):
        wordmodel.capture_ports(np.zeros(15, dtype=int))


def test_tables_survive_a_round_trip_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "table.json"
    wordmodel.write_table(table(), path, "test")
    again = wordmodel.read_table(path)
    assert again.phase_s == pytest.approx(PHASE)
    assert np.allclose(again.responses_v[5], table().responses_v[5], atol=1e-6)

    data = json.loads(path.read_text())
    del data["responses_mv"]["7"]
    path.write_text(json.dumps(data))
    with pytest.raises(wordmodel.TableError):
        wordmodel.read_table(path)
    path.write_text("{not json")
    with pytest.raises(wordmodel.TableError):
        wordmodel.read_table(path)


def test_codes_out_of_range_fail():
    word_model = wordmodel.WordModel(table())
    for bad in (codes(tap1=64), codes(trim_eo=-64), codes(ctle=2.5)):
        with pytest.raises(wordmodel.TableError):
            word_model.step(bad)
    with pytest.raises(wordmodel.TableError):
        word_model.step({"ctle": 0})


def test_trained_margin_holds_the_codes():
    held = wordmodel.trained_opening(table(h1=0.04), codes(tap1=40))
    loose = wordmodel.trained_opening(table(h1=0.04), codes(tap1=0))
    assert held.margin_ui > loose.margin_ui
