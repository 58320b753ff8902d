import pytest

from abateslicer import results


def test_worst_figure_follows_the_bar():
    assert results.corner_text({"max": 2}, [0.1, 0.3, 0.2]) == "0.3"
    assert results.corner_text({"min": 2}, [0.1, 0.3, 0.2]) == "0.1"
    assert results.corner_text({"max": 12, "samples": 20}, [0.5, 0.7]) == "0.7 (worst of 2)"
    assert results.corner_text({"max": 1}, []) == "-"


def test_limit_text():
    assert results.limit_text({"min": 0.15, "unit": "UI"}) == "at least 0.15 UI"
    assert results.limit_text({"max": 0, "corners": ["tt"]}) == "at most 0, at tt"


def test_values_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "a,tt sample 1,1.0,mV,schematic\na,tt sample 2,2.0,mV,schematic\n"
                                         "a,ss,3.0,mV,schematic\nb,ff duty_in=0.45,4.0,%,schematic\n")
    assert results.values(tmp_path) == {"a": {"tt": [1.0, 2.0], "ss": [3.0]}, "b": {"ff": [4.0]}}


def test_log_without_verdicts_is_refused(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("SIGNOFF PASS dfe_half: 6 passed\n")
    with pytest.raises(SystemExit):
        results.verdicts(log)


def test_rows_follow_a_list_of_includes():
    names = [row["name"] for row in results.rows("dfe_half")]
    assert names[0] == "tap1_loop"
    assert [row["name"] for row in results.rows("crossed/dfe_half")] == names


def test_bench_costs_come_from_each_command_log_that_prints_them(tmp_path):
    for run, text in {"abateslicer/spec/lane_long/tt": "eye_mv = 1\ncpu_s = 2375.26\nwall_s = 1982.7\n",
                      "abateslicer/spec/logic/tt": "failures = 0\ncpu_s = 410.5\n",
                      "abateslicer/spec/ctle/tt": "peaking = 3\n"}.items():
        folder = tmp_path / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    costs = results.bench_costs(tmp_path)
    assert costs["abateslicer/spec/lane_long/tt"] == (2375.26, 1982.7)
    assert costs["abateslicer/spec/logic/tt"][0] == 410.5 and len(costs) == 2
    log = tmp_path / "ci.log"
    log.write_text("ci: wall time 1900 s\nci: cpu time 9000 s (8000 s user, 1000 s system)\n")
    text = results.cost_table(tmp_path, log)
    assert "``abateslicer/spec/lane_long``" in text and "     - 6214" in text and "     - 9000" in text
    assert "     - 2375\n     - 2375\n     - 1983" in text
    log.write_text("ci: wall time 1900 s\n")
    with pytest.raises(SystemExit):
        results.cost_table(tmp_path, log)


def test_cost_table_gives_a_row_a_bench_folder(tmp_path):
    for run, cpu in {"abateslicer/spec/dcc/tt_duty_in_0.45": 380, "abateslicer/spec/dcc/ss_duty_in_0.55": 393}.items():
        folder = tmp_path / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu_s = {cpu}\nwall_s = {cpu + 1}\n")
    log = tmp_path / "ci.log"
    log.write_text("ci: cpu time 1000 s (900 s user, 100 s system)\n")
    text = results.cost_table(tmp_path, log)
    assert "``abateslicer/spec/dcc``\n     - 2\n     - 773\n     - 380 to 393\n     - 394" in text
    assert "     - 227\n" in text and "tt_duty_in" not in text
