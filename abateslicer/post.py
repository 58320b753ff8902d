"""The main of a bench's post script: read the waveform file in the run folder, print its figures."""

import argparse
import os
import sys
from pathlib import Path

from abateslicer import measure, ngspice


def main(name, description, waveforms, columns, figures, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if not arguments.dir or arguments.vdd is None:
        parser.error("no folder or supply: give --dir and --vdd, or run under signoff")
    try:
        table = ngspice.read_table(Path(arguments.dir) / waveforms, columns)
        values = figures(table, float(arguments.vdd))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.4f}")
    return 0
