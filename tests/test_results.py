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
