import pytest

from abateslicer.netlist import NetlistError, mos_count

TWO_LEVELS = """
* inverter and a buffer of two
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ; delay tt inv wn=1
xp y a vdd vdd sg13_lv_pmos
+ w=1.5u l=0.13u
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xc m vss cap_cmim w=10u l=10u
.ends buf
"""


def test_counts_through_the_hierarchy():
    assert mos_count(TWO_LEVELS, "inv") == 2
    assert mos_count(TWO_LEVELS, "buf") == 4


def test_kit_passives_are_not_mos():
    assert mos_count(TWO_LEVELS + ".subckt c a vss\nxc a vss cap_cmim w=8u l=8u\n.ends c\n", "c") == 0


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        mos_count(TWO_LEVELS, "rx_lane")
    with pytest.raises(NetlistError):
        mos_count("+ w=1u\n", "inv")
