import pytest

from abateslicer import extracted

FINGERS = """* dfe_half, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=1u pre_layout=0
X3 d s g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 d g 1.5e-15
Cw1 s vss 2f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def params_of(device):
    return dict(field.split("=") for field in device[6:])


def test_equal_fingers_become_one_device_counted_by_m_whichever_way_they_face():
    merged = devices(extracted.merge(FINGERS))
    assert len(merged) == 3
    assert merged[0][:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    params = params_of(merged[0])
    assert params["m"] == "2" and params["w"] == "1u" and params["l"] == "0.13u"
    assert [float(params[key]) for key in ("ad", "as", "pd", "ps")] == pytest.approx([0.1e-12, 0.2e-12, 1e-6, 2e-6])


def test_edge_fingers_join_with_their_mean_diffusions_so_the_totals_hold():
    text = FINGERS.replace("X1 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
                           "X1 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=5u w=1u l=0.13u pre_layout=0 m=3")
    merged = devices(extracted.merge(text))
    assert len(merged) == 3
    params = params_of(merged[0])
    assert params["m"] == "4"
    # X1 faces the other way: its source is X0's drain
    assert float(params["ad"]) == pytest.approx((0.1e-12 + 3 * 0.4e-12) / 4)
    assert float(params["as"]) == pytest.approx((0.2e-12 + 3 * 0.2e-12) / 4)
    assert float(params["pd"]) == pytest.approx((1e-6 + 3 * 5e-6) / 4)
    assert float(params["ps"]) == pytest.approx((2e-6 + 3 * 2e-6) / 4)


def test_fingers_of_another_width_stay_apart():
    text = FINGERS.replace("X1 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u",
                           "X1 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1.5u")
    merged = devices(extracted.merge(text))
    assert len(merged) == 4
    assert all(params_of(device)["m"] == "1" for device in merged)


def test_an_unreadable_diffusion_is_refused():
    with pytest.raises(ValueError):
        extracted.merge(FINGERS.replace("ad=0.5p", "ad=large"))


def test_other_lengths_and_other_gates_stay_apart_and_capacitors_stay():
    text = extracted.merge(FINGERS)
    lengths = sorted(dict(field.split("=") for field in device[6:])["l"] for device in devices(text))
    assert lengths == ["0.13u", "0.13u", "1u"]
    assert "Cw0 d g 1.5e-15" in text and "Cw1 s vss 2f" in text
    assert text.startswith("* dfe_half") and ".subckt cell d g s vss" in text


def test_wiring_sums_every_capacitor_on_a_net():
    assert extracted.wiring_ff(FINGERS, "d") == pytest.approx(1.5)
    assert extracted.wiring_ff(FINGERS, "vss") == pytest.approx(2.0)
    assert extracted.wiring_ff(FINGERS, "nothing") == 0


def test_a_capacitor_that_is_no_number_is_refused():
    with pytest.raises(ValueError):
        extracted.wiring_ff("C1 a b many\n", "a")


def test_a_netlist_without_capacitors_is_not_an_extraction(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt x a\nX0 a a a a sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(SystemExit):
        extracted.main(["merge", str(path), str(tmp_path / "out.spice")])
