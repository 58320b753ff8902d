"""rx_ctrl in Icarus through cocotb's runner, built and run inside one folder."""

import resource
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "rx_ctrl"
PACKAGE = RTL / "rx_ctrl_pkg.sv"
TIMESCALE = ("1ns", "1ps")


class SimulationError(RuntimeError):
    pass


def sources():
    """The package first, because Icarus reads files in order, then every module."""
    modules = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    if not PACKAGE.is_file() or not modules:
        raise SimulationError(f"no rx_ctrl sources in {RTL}")
    return [PACKAGE, *modules]


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus Verilog (iverilog, vvp) is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def simulate(folder, test_module, environment=None, python_path=(), testcase=None):
    """Build rx_ctrl into folder and run the cocotb module there; returns (results file, simulator CPU s).

    The runner exits the process when the simulator fails, so that exit is caught and raised as an error.
    The runner hands this process's sys.path to the simulator, so the project and python_path are put at its
    front for the run. Bytecode is not written, because several runs share the source tree.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    results = folder / "results.xml"
    environment = {"PYTHONDONTWRITEBYTECODE": "1", **(environment or {})}
    saved_path = list(sys.path)
    sys.path[:0] = [str(ROOT), *map(str, python_path)]
    started = child_cpu_s()
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     timescale=TIMESCALE, log_file=folder / "build.log")
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    testcase=testcase, results_xml=str(results), extra_env=environment,
                    log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus run of {test_module} in {folder} failed: {error}") from None
    finally:
        sys.path[:] = saved_path
    return results, child_cpu_s() - started


def read_results(path):
    """Pass or fail of every test in a cocotb results file, by test name."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"unreadable results {path}: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name or name in outcome:
            raise SimulationError(f"{path}: a test without a name or listed twice")
        outcome[name] = not any(case.find(tag) is not None for tag in ("failure", "error"))
    return outcome
