import pytest

from abateslicer import ngspice, power

SETUP = """.param vdd=1.2
.subckt rx_lane a b vdd vss
xone a b
+ vdd vss first
xtwo b vss second
r1 a vdd 1k
.ends rx_lane
"""


def test_each_instance_with_a_supply_gets_its_ammeter():
    text, names = power.metered(SETUP)
    assert names == ["one"]
    assert "xone a b vdd_one vss first" in text
    assert "vm_one vdd vdd_one 0" in text
    assert "xtwo b vss second" in text
    assert "r1 a vdd 1k" in text


def test_setup_without_the_lane_is_refused():
    with pytest.raises(ngspice.SimulationError):
        power.metered(".subckt other a vdd\n.ends other\n")
