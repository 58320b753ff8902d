"""Supply power of each block of rx_lane, from a lane run repeated with an ammeter in each block's supply.

    python -m abateslicer.power LANE_FOLDER OUT_FOLDER

LANE_FOLDER is the lane deck's folder of a lane run (setup.spice and stimulus.spice, the trained codes among
them). The deck runs again on the same stimulus with rx_lane's instances fed through zero-volt sources, and
the average power of each over the counted bits is printed as `power_<instance>_uw = number`.
"""

import re
import sys
from pathlib import Path

from abateslicer import lane, ngspice

ROOT = ngspice.ROOT


def metered(setup):
    """rx_lane with each instance's vdd pin behind its own zero-volt source vm_<instance>."""
    match = re.search(r"^\.subckt rx_lane .*?^\.ends rx_lane\s*$", setup, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError("no rx_lane in the setup")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, names = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and "vdd" in words[1:-1]:
            name = words[0][1:].lower()
            words = [words[0]] + [f"vdd_{name}" if word == "vdd" else word for word in words[1:-1]] + [words[-1]]
            out.append(" ".join(words))
            out.append(f"vm_{name} vdd vdd_{name} 0")
            names.append(name)
        else:
            out.append(line)
    if not names:
        raise ngspice.SimulationError("no instance of rx_lane has a vdd pin")
    return setup[:match.start()] + "\n".join(out) + "\n" + setup[match.end():], names


def deck(names, vdd, start, stop):
    """The lane deck with its own control: average power of each ammeter and of the whole supply."""
    bench = (ROOT / "benches" / "lane.sp").read_text()
    head = bench[:bench.index(".control")]
    measures = [f"meas tran i_{name} avg i(v.xlane.vm_{name}) from={start:.6g} to={stop:.6g}" for name in names]
    measures.append(f"meas tran i_total avg i(vdd) from={start:.6g} to={stop:.6g}")
    prints = [f"echo power_{name}_uw = $&i_{name}" for name in names]
    return (head + ".control\nset num_threads=1\nrun\n" + "\n".join(measures) + "\n"
            + "\n".join(f"let i_{name} = 1e6 * {vdd} * i_{name}" for name in names) + "\n"
            + f"let i_total = -1e6 * {vdd} * i_total\n" + "\n".join(prints) + "\necho power_total_uw = $&i_total\n"
            + ".endc\n.end\n")


def main(argv=None):
    source, folder = (Path(path) for path in (argv or sys.argv[1:]))
    setup, names = metered((source / "setup.spice").read_text())
    vdd = float(re.search(r"^\.param vdd=(\S+)", setup, re.MULTILINE).group(1))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(setup)
    (folder / "stimulus.spice").write_text((source / "stimulus.spice").read_text())
    start = lane.TX_START + lane.SETTLING
    log = ngspice.run(deck(names, vdd, start, start + lane.COUNTED_BITS * lane.UI), folder, "power")
    found = dict(re.findall(r"^(power_\w+_uw) = (\S+)", log, re.MULTILINE))
    if len(found) != len(names) + 1:
        raise ngspice.SimulationError(f"{folder}: {len(found)} of {len(names) + 1} powers printed")
    for name, value in found.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
