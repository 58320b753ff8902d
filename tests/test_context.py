import argparse

import pytest

from abateslicer import context as bench_context
from abateslicer.context import Context, header_at, retemper, supply_only


def test_a_drawn_block_in_the_netlist_replaces_its_schematic(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt slicer a b\n.ends slicer\n.SUBCKT dfe_half a b\nc1 a b 1f\n.ends dfe_half\n")
    context = Context("tt", tmp_path, header, cells)
    sources = context.netlists()
    assert sources["dfe_half"] == "netlist" and sources["slicer"] == "netlist"
    assert sources["summer"] == "circuits" and sources["rx_lane"] == "circuits"
    setup = context.setup()
    assert setup.count(".subckt dfe_half") == 0 and setup.count(".SUBCKT dfe_half") == 1
    assert ".subckt summer" in setup and ".subckt rx_lane" in setup


def test_the_schematic_levels_come_from_circuits_when_nothing_is_drawn(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt summer a b\n.ends summer\n")
    context = Context("tt", tmp_path, header, cells)
    assert context.netlists()["dfe_half"] == "circuits"
    assert ".subckt dfe_half" in context.setup()


def test_a_point_inside_the_range_keeps_the_corner_process_and_sets_its_own_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    header = header_at("tt", 1.14, 125)
    assert "mos_tt" in header and ".temp 125\n" in header and ".param vdd=1.14\n" in header
    assert ".temp 25" not in header and "vdd=1.2" not in header
    assert ".temp 25\n" in header_at("tt") and ".param vdd=1.2\n" in header_at("tt")
    cold = header_at("ss", temp=-40)
    assert ".temp -40\n" in cold and ".param vdd=1.14\n" in cold and "mos_ss" in cold


def test_the_context_takes_supply_temperature_and_duty_from_signoff(monkeypatch, tmp_path):
    for name, value in {"HEADER": "header.spice", "CORNER": "tt", "DIR": str(tmp_path), "NETLIST": "cells.spice",
                        "VDD": "1.26", "TEMP": "-40", "DUTY": "0.55"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    context = Context.from_arguments(argparse.Namespace(bench="blocks"))
    assert (context.vdd, context.temp, context.duty) == (1.26, -40.0, 0.55)
    monkeypatch.delenv("SIGNOFF_DUTY")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    context = Context.from_arguments(argparse.Namespace(bench="blocks"))
    assert (context.vdd, context.duty) == (1.14, bench_context.BENCH_DUTY)

    # the dcc bench's rows give the duty as duty_in
    monkeypatch.setenv("SIGNOFF_DUTY_IN", "0.55")
    assert Context.from_arguments(argparse.Namespace(bench="dcc")).duty == 0.55
    locked = Context("ss", tmp_path, "header.spice", "cells.spice")
    assert (locked.vdd, locked.temp) == (1.14, 125.0)
    with pytest.raises(ValueError):
        Context("tt", tmp_path, "header.spice", "cells.spice", duty=55)


def test_a_crossing_that_is_not_locked_brings_its_own_supply_and_temperature(tmp_path):
    crossing = Context("ss_cold", tmp_path, "header.spice", "cells.spice", 1.14, -40)
    assert (crossing.vdd, crossing.temp) == (1.14, -40.0)
    with pytest.raises(ValueError):
        Context("ss_cold", tmp_path, "header.spice", "cells.spice")


HEADER = "* tt\n.lib models mos_tt\n.temp 25\n.param vdd=1.2\n"


def test_retemper_sets_the_one_temperature_line_and_keeps_the_rest():
    text = retemper(HEADER, -40)
    assert ".temp -40\n" in text and ".temp 25" not in text
    assert text.replace(".temp -40", ".temp 25") == HEADER


def test_retemper_refuses_a_header_without_or_with_two_temperatures():
    with pytest.raises(ValueError):
        retemper(HEADER.replace(".temp 25\n", ""), 125)
    with pytest.raises(ValueError):
        retemper(HEADER + ".temp 27\n", 125)


def test_each_stage_writes_a_line_as_it_starts_and_ends(capsys):
    from abateslicer.context import Stages
    stages = Stages("lane_long tt")
    with stages.stage("block decks"):
        pass
    with pytest.raises(RuntimeError):
        with stages.stage("training"):
            raise RuntimeError("stopped")
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert captured.out == ""
    assert lines[0] == "lane_long tt: block decks started"
    assert lines[1].startswith("lane_long tt: block decks done in ") and lines[1].endswith(" CPU s")
    assert lines[2] == "lane_long tt: training started"
    assert lines[3].startswith("lane_long tt: training stopped after ")


def test_the_decks_take_the_supply_alone_from_the_header():
    header = "* tt\n.lib models mos_tt\n.option seed=3\n.temp 25\n.param vdd=1.2\n.param duty_in=0.45\n"
    assert supply_only(header) == "* tt\n.lib models mos_tt\n.option seed=3\n.temp 25\n.param vdd=1.2\n"
    assert supply_only(".param duty=0.55\n" + HEADER) == HEADER
    for header in ("* tt\n.param duty_in=0.45\n", HEADER + ".param vdd=1.14\n"):
        with pytest.raises(ValueError):
            supply_only(header)
