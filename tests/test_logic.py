import re
import shutil
import subprocess

import pytest

from abateslicer import harness, logic, rtl, term

PACKAGE = rtl.PACKAGE.read_text()


def package_value(name):
    match = re.search(rf"localparam logic \[\d+:0\] +{name} += \d+'d(\d+);", PACKAGE)
    assert match, f"{name} not found in the package"
    return int(match.group(1))


def test_default_common_mode_wait_covers_five_time_constants():
    assert 64 * package_value("CmWaitReset") >= term.cm_wait_words()


def test_package_comes_first_in_the_sources():
    sources = rtl.sources()
    assert sources[0] == rtl.PACKAGE
    assert {path.name for path in sources} >= {"rx_ctrl.sv", "rx_adapt.sv", "rx_offset_cal.sv", "rx_sequencer.sv"}


def test_icarus_reads_rx_ctrl_without_warnings(tmp_path):
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "rx_ctrl.vvp"), "-s", rtl.TOP,
                          *map(str, rtl.sources())], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout + run.stderr == ""


def test_yosys_synthesises_rx_ctrl_without_warnings_or_latches(tmp_path):
    files = " ".join(map(str, rtl.sources()))
    run = subprocess.run(["yosys", "-p", f"read_slang {files}; synth -top {rtl.TOP}; check -assert; stat"],
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in run.stdout
    assert not [line for line in run.stdout.splitlines() if line.startswith("Warning:")]
    assert "LATCH" not in run.stdout.split("Printing statistics")[-1].upper()


def test_reset_count_is_read_from_its_one_line():
    assert logic.parse_reset("VCD info\nreset_unknown_outputs = 3\n$finish called\n") == 3
    for text in ("", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n",
                 "reset_unknown_outputs=0\n"):
        with pytest.raises(rtl.SimulationError):
            logic.parse_reset(text)


def test_reset_test_passes_rx_ctrl_and_catches_an_output_left_unknown(tmp_path):
    assert logic.reset_test(tmp_path / "good") == 0

    broken = tmp_path / "rtl"
    shutil.copytree(rtl.RTL, broken)
    generator = broken / "rx_prbs_gen.sv"
    text = generator.read_text()
    assert "      word_q    <= '0;\n" in text
    generator.write_text(text.replace("      word_q    <= '0;\n", "", 1))
    sources = [broken / path.name for path in rtl.sources()]
    assert logic.reset_test(tmp_path / "broken", sources) == 1


def test_results_are_read_by_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all" tests="2">'
                    '<testcase name="long_channel" classname="test_rx_ctrl"/>'
                    '<testcase name="registers" classname="test_rx_ctrl"><failure message="x"/></testcase>'
                    '</testsuite></testsuites>')
    assert rtl.read_results(path) == {"long_channel": True, "registers": False}

    path.write_text("<testsuites><testsuite><testcase name=")
    with pytest.raises(rtl.SimulationError):
        rtl.read_results(path)
    with pytest.raises(rtl.SimulationError):
        rtl.read_results(tmp_path / "missing.xml")


def test_trim_codes_convert_both_ways():
    for value, code in ((0, 0), (5, 5), (63, 63), (-1, 65), (-17, 81), (-63, 127)):
        assert harness.to_sign_magnitude(value) == code
        assert harness.from_sign_magnitude(code) == value
    assert harness.from_sign_magnitude(64) == 0


def test_status_fields():
    status = (0b0010 << 8) | (3 << 6) | (1 << 5) | 8
    assert harness.status_fields(status) == {"state": 8, "trained": 0, "fail": 1, "fail_code": 3, "saturated": 2}
    assert harness.status_fields(0x17) == {"state": 7, "trained": 1, "fail": 0, "fail_code": 0, "saturated": 0}
