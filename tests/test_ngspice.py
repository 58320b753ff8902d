import numpy as np
import pytest

from abateslicer import ngspice
from abateslicer.ngspice import SimulationError, read_table

GOOD = """ time                v(out)              i(vdd)
 0.000000000000e+00  6.000000000000e-01 -1.250000000000e-04
 1.000000000000e-11  6.125000000000e-01 -1.500000000000e-04
 2.000000000000e-11  6.250000000000e-01 -2.000000000000e-04
"""


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_good_file_reads_each_column(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["time", "v(out)"])
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    assert table["time"] == pytest.approx([0.0, 1e-11, 2e-11])
    assert table["v(out)"] == pytest.approx([0.6, 0.6125, 0.625])
    assert table["i(vdd)"] == pytest.approx([-1.25e-4, -1.5e-4, -2e-4])


def test_blank_lines_are_skipped(tmp_path):
    table = read_table(write(tmp_path, GOOD + "\n\n"))
    assert table["time"].size == 3


def test_missing_column_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_table(write(tmp_path, GOOD), ["time", "v(in)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n\n\n",
    " time v(out)\n 0.0 0.6\n 1e-11 0.6x\n",
    " time v(out)\n 0.0 0.6\n 1e-11 nan\n",
    " time v(out)\n 0.0 0.6\n 1e-11 inf\n",
    " time v(out)\n 0.0 0.6\n 1e-11\n",
    " time v(out)\n 0.0 0.6 0.1\n 1e-11 0.7\n",
    " time v(out)\n 0.0\n 1e-11\n",
    " time v(out)\n 0.0 0.6 1.0\n 1e-11 0.7 1.0\n",
])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(SimulationError):
        read_table(write(tmp_path, text))


def test_values_are_floats(tmp_path):
    table = read_table(write(tmp_path, " time v(out)\n 0 1\n 1 2\n"))
    assert table["v(out)"].dtype == np.float64


RUSAGE = """Transient iterations = 68325

Transient timepoints = 18800

Circuit Equations = 5926
"""


def test_statistics_are_read_from_rusage_lines():
    assert ngspice.statistics("Note: x\n" + RUSAGE) == {"points": 18800, "iterations": 68325, "equations": 5926}


def test_statistics_refuse_a_log_that_lacks_or_repeats_a_line():
    with pytest.raises(ngspice.SimulationError):
        ngspice.statistics(RUSAGE.replace("Transient timepoints = 18800", ""))
    with pytest.raises(ngspice.SimulationError):
        ngspice.statistics(RUSAGE + "Circuit Equations = 12\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.statistics(RUSAGE.replace("68325", "many"))


RC = """* rc ladder
v1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 a b 1k
c1 b 0 1p
r2 b c 1k
c2 c 0 1p
.control
set num_threads=1
run
.endc
.tran 1p 300n 0 1p
.end
"""


def test_a_run_reports_its_simulated_time_and_its_own_cpu(tmp_path):
    heard = []
    log, cpu = ngspice.run_timed(RC, tmp_path, "rc", progress=heard.append, progress_every_s=0.0)
    assert heard and heard == sorted(heard) and all(0 <= time <= 300e-9 for time in heard)
    assert "Reference value" in log and "Reference value" in (tmp_path / "rc.log").read_text()
    assert cpu > 0


def test_a_run_past_its_time_out_fails(tmp_path):
    with pytest.raises(SimulationError, match="ran past"):
        ngspice.run(RC.replace("300n", "200u"), tmp_path, "rc", timeout_s=0.5)


def test_a_failed_deck_raises_and_keeps_its_log(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run("* broken\nr1 a 0 1k\nx1 a 0 no_such_cell\n.tran 1p 1n\n.end\n", tmp_path, "bad")
    assert (tmp_path / "bad.log").is_file()
