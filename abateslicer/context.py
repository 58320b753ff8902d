"""Where a bench of the lane script runs: corner, supply, temperature, bench clock duty, models and cells.

Every deck and training of a bench runs in a folder of its own below the bench's folder, and nothing is read
from another bench's folder or from an earlier run.
"""

import os
import re
import resource
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from abateslicer import ngspice

ROOT = ngspice.ROOT
CELLS = ["bias", "rx_term", "ctle", "summer", "slicer", "demux4", "clkdiv", "dcc", "qgen", "pi"]
LEVELS = ["dfe_half", "rx_lane"]

# the low end of the bench clock's range, where the interpolator sweep of the pi bench runs as well
BENCH_DUTY = 0.45

# the lane transient reports its simulated time this often
PROGRESS_EVERY_S = 60.0


def cpu_s():
    """CPU seconds of this process and of every child that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Stages:
    """One line on stderr as each stage of a bench starts and ends, with its wall and CPU time."""

    def __init__(self, label):
        self.label = label

    def say(self, text):
        print(f"{self.label}: {text}", file=sys.stderr, flush=True)

    @contextmanager
    def stage(self, name):
        self.say(f"{name} started")
        wall, cpu = time.monotonic(), cpu_s()
        try:
            yield
        except BaseException:
            self.say(f"{name} stopped after {time.monotonic() - wall:.0f} s")
            raise
        self.say(f"{name} done in {time.monotonic() - wall:.0f} s, {cpu_s() - cpu:.0f} CPU s")


class Context:
    """A bench's corner, supply, temperature, bench clock duty, model header and cell netlist.

    The supply and temperature default to the locked corner's; a point inside the range keeps the corner's
    process and sets its own. Under signoff a corner that is not locked (a crossing) brings its own.
    """

    def __init__(self, corner, folder, header, cells, vdd=None, temp=None, duty=BENCH_DUTY, label=None):
        locked = ngspice.corners().get(corner)
        if locked is None and (vdd is None or temp is None):
            raise ValueError(f"corner {corner} is not locked, and its supply or temperature is not given")
        self.corner = corner
        self.vdd = float(locked["vdd"] if vdd is None else vdd)
        self.temp = float(locked["temp"] if temp is None else temp)
        self.duty = float(duty)
        if not 0.3 <= self.duty <= 0.7:
            raise ValueError(f"bench clock duty {self.duty} is outside 0.3 to 0.7")
        self.folder = Path(folder)
        self.header = Path(header)
        self.cells = Path(cells)
        self.stages = Stages(label or f"{self.folder.name} {corner}")

    @classmethod
    def from_arguments(cls, arguments):
        if os.environ.get("SIGNOFF_HEADER"):
            environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("vdd", "temp", "duty", "duty_in")}

            # the lanes take the bench clock's duty as duty (--at), the locked rows of the dcc bench as duty_in
            duty = environment["duty"] or environment["duty_in"] or BENCH_DUTY
            return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], environment["vdd"], environment["temp"], duty,
                       f"{arguments.bench} {os.environ['SIGNOFF_CORNER']}")
        name = [arguments.bench, arguments.corner]
        if arguments.vdd is not None:
            name.append(f"{arguments.vdd:g}v")
        if arguments.temp is not None:
            name.append(f"{arguments.temp:g}c")
        if arguments.duty != BENCH_DUTY:
            name.append(f"duty{100 * arguments.duty:g}")
        if getattr(arguments, "train_temp", None) is not None:
            name.append(f"trained{arguments.train_temp:g}c")
        folder = ROOT / "build" / "lane" / "_".join(name)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_at(arguments.corner, arguments.vdd, arguments.temp))
        cells = folder / "cells.spice"
        if arguments.cells:
            cells.write_text("".join(Path(path).read_text() for path in arguments.cells))
        else:
            cells.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
        return cls(arguments.corner, folder, header, cells, arguments.vdd, arguments.temp, arguments.duty,
                   f"{arguments.bench} {arguments.corner}")

    def at_temperature(self, temp, name):
        """The same corner, supply and cells at another temperature, working in a subfolder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(retemper(self.header.read_text(), temp))
        return Context(self.corner, folder, header, self.cells, self.vdd, temp, self.duty,
                       f"{self.stages.label} trained at {temp:g} C")

    def netlists(self):
        """Where each cell and level comes from: the bench's netlist (a layout's extraction or the cell's
        schematic, as the configuration lists it) or, when the netlist lacks it, its schematic in circuits/."""
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.cells.read_text(), re.MULTILINE | re.IGNORECASE))
        return {name: ("netlist" if name in defined else "circuits") for name in CELLS + LEVELS}

    def setup(self, channel=None):
        """The includes of every deck: models, cells from the netlist, the rest from circuits/, channel."""
        sources = self.netlists()
        lines = [supply_only(self.header.read_text()), self.cells.read_text()]
        lines += [(ROOT / "circuits" / f"{name}.spice").read_text()
                  for name, source in sources.items() if source == "circuits"]
        if channel:
            lines.append((ROOT / "channels" / f"channel_{channel}.spice").read_text())
            lines.append(f".subckt channel inp inn outp outn\nx1 inp inn outp outn channel_{channel}\n.ends channel\n")
        return "\n".join(lines)

    def simulate(self, deck, name, stimulus_text, channel=None, progress=None):
        """Run benches/<deck>.sp in the folder name with this context's setup and the given stimulus.

        Returns the folder and the run's CPU seconds. progress(t) hears the simulated time about once a minute.
        """
        # emptied first, so that no waveform of an earlier run outside signoff can stand in for this one's
        folder = self.folder / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "setup.spice").write_text(self.setup(channel))
        (folder / "netlists.txt").write_text("".join(f"{name} {source}\n" for name, source in self.netlists().items()))
        (folder / "stimulus.spice").write_text(stimulus_text)
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        _, cpu = ngspice.run_timed(text, folder, deck, progress=progress, progress_every_s=PROGRESS_EVERY_S)
        return folder, cpu


def header_at(corner, vdd=None, temp=None):
    """The corner's header, with its supply and temperature replaced where given."""
    lines = []
    for line in ngspice.header_text(corner).splitlines():
        if temp is not None and line.startswith(".temp "):
            line = f".temp {temp:g}"
        elif vdd is not None and line.startswith(".param vdd="):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def supply_only(header):
    """A model header without the parameters of signoff's points other than the supply.

    The decks read only {vdd}, and take the bench clock's duty from the script. In the dcc deck a .param after
    the supply's (signoff writes duty_in there) left rx_lane without supply current at its operating point.
    """
    def parameter(line):
        words = line.lower().split()
        return words[1].split("=")[0] if len(words) > 1 and words[0] == ".param" else None

    lines = header.splitlines()
    if [parameter(line) for line in lines].count("vdd") != 1:
        raise ValueError("the header has no supply parameter, or more than one")
    return "\n".join(line for line in lines if parameter(line) in (None, "vdd")) + "\n"


def retemper(header, temp):
    """A model header with its one .temp line set to temp."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


class Figures:
    """Figures in the order measured, printed as `name = number`."""

    def __init__(self):
        self.values = {}

    def __setitem__(self, name, value):
        self.values[name] = float(value)

    def __getitem__(self, name):
        return self.values[name]

    def __contains__(self, name):
        return name in self.values

    def print(self):
        for name, value in self.values.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()
