"""Logic bench: the cocotb regression of rx_ctrl on the word model, then the reset test, both in Icarus.

    python -m abateslicer.logic [--jobs N] [--cases NAME,...]

Prints failures, cases and reset_unknown_outputs, and exits non-zero when a simulation cannot run. Under
signoff the runs go in $SIGNOFF_DIR, otherwise in build/logic.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from abateslicer import ngspice, rtl, term
from abateslicer.context import cpu_s

ROOT = rtl.ROOT
TB = ROOT / "tb"
CASES = ("long_channel", "short_channel", "trim_saturation", "sequencer_waits", "ctle_offsets", "registers")
RESET_BENCH = TB / "rx_ctrl_reset_tb.sv"
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")


def run_case(folder, name, cm_wait_words):
    """One case of tb/test_rx_ctrl.py in its own folder; True when it passed."""
    environment = {"ABATESLICER_CM_WAIT_WORDS": str(cm_wait_words)}
    results, _ = rtl.simulate(Path(folder) / name, "test_rx_ctrl", environment, python_path=[TB], testcase=name)
    outcome = rtl.read_results(results)
    if set(outcome) != {name}:
        raise rtl.SimulationError(f"{results} holds {sorted(outcome)}, not the case {name}")
    return outcome[name]


def parse_reset(text):
    """The count of unknown outputs from the reset bench's output, which must print it exactly once."""
    counts = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise rtl.SimulationError(f"the reset bench printed {len(counts)} counts of unknown outputs")
    return counts[0]


def reset_test(folder, sources=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "cmds.f"
    commands.write_text("+timescale+{}/{}\n".format(*rtl.TIMESCALE))
    program = folder / "reset.vvp"
    files = [str(path) for path in (sources or rtl.sources())] + [str(RESET_BENCH)]
    try:
        subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-o", str(program), "-s", RESET_BENCH.stem,
                        *files], check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True,
                             cwd=folder)
    except (OSError, subprocess.CalledProcessError) as error:
        raise rtl.SimulationError(f"reset test: {error}") from None
    (folder / "reset.log").write_text(run.stdout)
    return parse_reset(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--cases", default=",".join(CASES))
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.cases.split(",") if name]
    unknown_names = sorted(set(names) - set(CASES))
    if unknown_names or not names:
        parser.error(f"cases are {', '.join(CASES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        cm_wait_words = term.cm_wait_words()
        with ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            passed = list(pool.map(run_case, [folder] * len(names), names, [cm_wait_words] * len(names)))
        unknown = reset_test(folder / "reset")
    except (rtl.SimulationError, ngspice.SimulationError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, result in zip(names, passed):
        if not result:
            print(f"failed case: {name}, see {folder / name / 'sim.log'}", file=sys.stderr)
    print(f"failures = {passed.count(False)}")
    print(f"cases = {len(passed)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
