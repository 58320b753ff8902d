"""Held excursion beyond the rails of the demux4 and clkdiv latch nodes, read from the retime bench's waveforms.

    python -m abateslicer.latch_figures [--dir FOLDER]

The folder defaults to the current one; the supply is the bench's vdd column.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from abateslicer import measure, ngspice

WAVEFORMS = "latch.txt"
DEMUX_NODES = ("dn", "r", "xm", "x", "ym", "ys", "yn", "q2m", "q0m", "q0s", "q3m", "q1m", "q1s")
DIVIDER_NODES = ("m2", "s2", "m4", "s4", "m8", "s8")
START = 14e-9

# A held level stays until the latch opens again, at least one UI (800 ps) later, while an edge and the
# coupling that it causes die out within a few gate delays. Half a UI counts the first and not the second.
HOLD = 400e-12


def latch_nodes(blocks, outputs, divider):
    """Hierarchical names of every latch node: the demux4 blocks' inner nodes, their outputs, the dividers'."""
    names = [f"{block}.{node}" for block in blocks for node in DEMUX_NODES]
    names += list(outputs)
    names += [f"{divider}.{node}" for node in DIVIDER_NODES]
    return names


def excursion(table, nodes, vdd, start=START, hold=HOLD):
    """(worst held excursion in volts, node) beyond 0 V and vdd, over the named columns of a waveform table."""
    t = table["time"]
    return measure.worst_excursion(t, {node: table[node] for node in nodes}, 0.0, vdd, hold, start, t[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=".")
    parser.add_argument("--blocks", nargs="+", default=["xdmde", "xdmdo", "xdmee", "xdmeo"])
    parser.add_argument("--outputs", nargs="+",
                        default=[f"q{half}{bit}" for half in ("de", "do", "ee", "eo") for bit in range(4)])
    parser.add_argument("--divider", default="xdiv")
    arguments = parser.parse_args(argv)
    nodes = latch_nodes(arguments.blocks, arguments.outputs, arguments.divider)
    try:
        table = ngspice.read_table(Path(arguments.dir) / WAVEFORMS, ["time", "vdd", *nodes])
        value, node = excursion(table, nodes, float(np.median(table["vdd"])))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"latch_figures: {error}", file=sys.stderr)
        return 1
    print(f"latch_excursion_mv = {1e3 * value:.2f}")
    print(f"latch_excursion_node: {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
