"""Lane script: block simulations, the model, and the transistor lane.

    python -m abateslicer.lane blocks|taps|tap1|pi|lane_long|lane_short [--corner tt] [--cells FILE]
        [--vdd 1.14] [--temp 125] [--duty 0.55] [--train-temp -40] [--step-codes]

Under signoff the corner, header and cell netlist come from $SIGNOFF_*, and the supply, temperature, bench
clock duty and training temperature from $SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_DUTY and
$SIGNOFF_TRAIN_TEMP (`--at`); outside it, from the options, the locked corner and the
project's circuits (or --cells). The bench clock starts at a phase drawn from a fixed seed for the run's name,
and the interpolator codes place the sample. With a training temperature, a lane run takes its codes and
interpolator codes from the blocks and the training at that temperature, and then runs the transistor lane at
its own.
"""

import argparse
import json
import os
import re
import resource
import sys
import zlib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abateslicer import (latch_figures, measure, model, netlist, ngspice, pi_sweep, prbs, shared, stimulus, training,
                         wordmodel)
from abateslicer.ngspice import SimulationError

ROOT = ngspice.ROOT
UI = stimulus.UI
CELLS = ["bias", "rx_term", "ctle", "summer", "slicer", "demux4", "clkdiv", "dcc", "qgen", "pi"]
LEVELS = ["dfe_half", "rx_lane"]

# qgen locks and both duty-cycle loops settle within 90 ns of the start at every corner
SETTLING = 90e-9
COUNTED_BITS = 256
WORD_BITS = 16
STEP_WORDS = 4
STEPS_BEFORE = 2
MAX_STEP = 40e-12
# the last counted bit reaches the logic within a word_clk half period and one capture after the counted UIs
TAIL = 12e-9
TX_START = 1e-9
EN_TIME = 6e-9
RSTB_TIME = 10e-9
# the low end of the bench clock's range, where the interpolator sweep of the pi bench runs as well
BENCH_DUTY = 0.45


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Context:
    """Where a bench runs: corner, supply, temperature, bench clock duty, model header and cell netlist.

    The supply and temperature default to the locked corner's; a point inside the range keeps the corner's
    process and sets its own. Under signoff a corner that is not locked (a crossing) brings its own.
    """

    def __init__(self, corner, folder, header, cells, vdd=None, temp=None, duty=BENCH_DUTY, shared=None):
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
        # decks and trainings that other benches of the same sign-off run may need alike (abateslicer.shared)
        self.shared = None if shared is None else Path(shared)

    @classmethod
    def from_arguments(cls, arguments):
        if os.environ.get("SIGNOFF_HEADER"):
            environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("vdd", "temp", "duty")}
            # signoff gives each bench and corner a folder two levels below the run's: the store goes there
            folder = Path(os.environ["SIGNOFF_DIR"])
            return cls(os.environ["SIGNOFF_CORNER"], folder, os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], environment["vdd"], environment["temp"],
                       environment["duty"] or BENCH_DUTY, folder.parent.parent / "shared")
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
        return cls(arguments.corner, folder, header, cells, arguments.vdd, arguments.temp, arguments.duty)

    def at_temperature(self, temp, name):
        """The same corner, supply and cells at another temperature, working in a subfolder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(retemper(self.header.read_text(), temp))
        return Context(self.corner, folder, header, self.cells, self.vdd, temp, self.duty, self.shared)

    def netlists(self):
        """Where each cell and level comes from: the bench's netlist (a layout's extraction or the cell's
        schematic, as the configuration lists it) or, when the netlist lacks it, its schematic in circuits/."""
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.cells.read_text(), re.MULTILINE | re.IGNORECASE))
        return {name: ("netlist" if name in defined else "circuits") for name in CELLS + LEVELS}

    def setup(self, channel=None):
        """The includes of every deck: models, cells from the netlist, the rest from circuits/, channel."""
        sources = self.netlists()
        lines = [self.header.read_text(), self.cells.read_text()]
        lines += [(ROOT / "circuits" / f"{name}.spice").read_text()
                  for name, source in sources.items() if source == "circuits"]
        if channel:
            lines.append((ROOT / "channels" / f"channel_{channel}.spice").read_text())
            lines.append(f".subckt channel inp inn outp outn\nx1 inp inn outp outn channel_{channel}\n.ends channel\n")
        return "\n".join(lines)

    def simulate(self, deck, name, stimulus_text, channel=None, share=True):
        """Run benches/<deck>.sp in its own folder with this context's setup and the given stimulus.

        A deck that another bench of the run may need alike goes through the run's store; share=False is for
        the decks that only one bench runs (the lane and the tap-1 loop), whose waveforms would only be copied.
        """
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "setup.spice").write_text(self.setup(channel))
        (folder / "netlists.txt").write_text("".join(f"{name} {source}\n" for name, source in self.netlists().items()))
        (folder / "stimulus.spice").write_text(stimulus_text)
        text = (ROOT / "benches" / f"{deck}.sp").read_text()

        def run():
            started = _child_cpu()
            ngspice.run(text, folder, deck)
            return _child_cpu() - started

        if not (share and self.shared):
            return folder, run()
        # signoff's netlist names the bench in a comment line; comments are left out of the key
        inputs = [shared.without_comments((folder / name).read_text())
                  for name in ("setup.spice", "netlists.txt", "stimulus.spice")]
        key = shared.key_of("deck", deck, text, ngspice.spiceinit_text(), *inputs)
        cpu, ran = shared.once(self.shared, key, folder, run)
        return folder, cpu if ran else 0.0

    def train(self, table_path, name, seed):
        """rx_ctrl trained on the model of table_path in the folder name (abateslicer.training)."""
        rtl_text = "".join(path.read_text() for path in sorted((ROOT / "rtl").glob("*.sv")))
        key = shared.key_of("train", Path(table_path).read_text(), str(seed), rtl_text)
        result, _ = shared.once(self.shared, key, self.folder / name,
                                lambda: training.train(table_path, self.folder / name, seed=seed))
        return result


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

    def print(self):
        for name, value in self.values.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()


# lane run

def lane_stimulus(context, codes, placement, bits_sent, stop, steps=(), max_step=None):
    """Sources of one lane run: transmitter, clock at its seeded phase, enables and codes.

    steps lists (time, data code) changes of the data interpolator code while the bits flow.
    """
    vdd = context.vdd
    tx = stimulus.transmitter(bits_sent, TX_START)
    ck = stimulus.clock(FIRST_RISE + placement.clock_phase, stop, context.duty)
    text = [
        stimulus.pwl("vtxp", "txpe", tx),
        stimulus.pwl("vtxn", "txne", stimulus.mirror(tx, 0.0)),
        stimulus.pwl("vckp", "ckpe", ck),
        stimulus.pwl("vckn", "ckne", stimulus.mirror(ck, stimulus.CLOCK_COMMON_MODE)),
        "vcal cal 0 0",
        f"ven en 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd:g})",
        f"vrstb rstb 0 pwl(0 0 {RSTB_TIME:g} 0 {RSTB_TIME + 50e-12:g} {vdd:g})",
        stimulus.code_sources(codes, vdd, ["pi_data"] if steps else []),
    ]
    if steps:
        text.append(stimulus.stepped_code("pi_data", steps, vdd))
    text.append(f".tran 5p {stop:g} 0 {max_step or MAX_STEP:g}")
    return "\n".join(text) + "\n"


def received_stream(table, vdd):
    """Data bits from the demux outputs, read at both edges of word_clk in the logic's order."""
    t = table["time"]
    edges = measure.crossings(t, table["v(word_clk)"], vdd / 2, "both")
    order = ["v(qdo0)", "v(qde0)", "v(qdo1)", "v(qde1)", "v(qdo2)", "v(qde2)", "v(qdo3)", "v(qde3)"]
    samples = np.array([measure.sample(t, table[name], edges) for name in order])
    return edges, (samples.T.reshape(-1) > vdd / 2).astype(int)


def compare_received(table, vdd, bits_sent, counting, figures):
    """Errors over COUNTED_BITS bit slots after counting starts; slots the demux never delivered are errors."""
    try:
        edges, received = received_stream(table, vdd)
    except measure.MeasureError:
        edges, received = np.zeros(0), np.zeros(0, dtype=int)
    usable = received[np.repeat(edges, 8) >= counting][:COUNTED_BITS]
    missing = COUNTED_BITS - usable.size
    if usable.size:
        errors, offset = measure.compare_bits(usable, bits_sent, len(bits_sent) - COUNTED_BITS)
    else:
        errors, offset = 0, -1
    figures["errors"] = errors + missing
    figures["bits"] = COUNTED_BITS
    figures["latency_bits"] = offset


def sampling_instants(table, vdd, sample_phase, bits_sent, counting):
    """Slicer clock edges of each half after counting starts, the bit each one samples and its phase."""
    instants = {}
    t = table["time"]
    for half, clock in (("even", "clk"), ("odd", "clkb")):
        times = measure.crossings(t, table[clock], vdd / 2, "rise")
        index = np.round((times - TX_START - sample_phase) / UI).astype(int)
        # the model needs the bits after each sample for its precursors
        last = len(bits_sent) - int(np.ceil((sample_phase + PULSE_START) / UI)) - 2
        keep = (times >= counting) & (index >= 0) & (index <= last)
        times, index = times[keep], index[keep]
        phase = float(np.mean(times - TX_START - index * UI)) if times.size else sample_phase
        instants[half] = (times, index, phase)
    return instants


def demux_margins(table, vdd, t0, t1, figures):
    """Setup and hold margins of each demux stage and of the demux outputs at the logic's word_clk edges."""
    t = table["time"]
    stages = {
        "retime": [("v(xlane.dep)", "clk", "rise"), ("v(xlane.dop)", "clkb", "rise")],
        "div2": [("v(xlane.xdmde.r)", "v(xlane.clk_div2)", "both"), ("v(xlane.xdmdo.r)", "v(xlane.clk_div2)", "both")],
        "div4": [(f"v(xlane.xdm{half}.{net})", "v(xlane.clk_div4)", "both") for half in ("de", "do") for net in "xy"],
        "word": [(f"v(q{half}{bit})", "v(word_clk)", "both") for half in ("de", "do") for bit in range(4)],
    }
    for stage, pairs in stages.items():
        margins = [measure.setup_hold(t, table[data], table[clock], vdd / 2, edge, t0, t1) for data, clock, edge in pairs]
        figures[f"{stage}_setup_ps"] = 1e12 * min(setup for setup, _ in margins)
        figures[f"{stage}_hold_ps"] = 1e12 * min(hold for _, hold in margins)


def code_steps(first_code, start, stop):
    """The data code one step later every STEP_WORDS words from start, beginning STEPS_BEFORE steps early."""
    times = np.arange(start, stop, STEP_WORDS * WORD_BITS * UI)
    return [(float(time), (first_code + index - STEPS_BEFORE) % PI_CODES) for index, time in enumerate(times)]


def run_lane(context, figures, channel, trained, step_codes=False, max_step=None):
    bits_total = int((SETTLING + COUNTED_BITS * UI + TAIL) / UI)
    bits_sent = prbs.prbs7(bits_total)
    stop = TX_START + bits_total * UI
    counting = TX_START + SETTLING
    figures["mos_devices"] = netlist.mos_count(context.setup(), "rx_lane")
    placement = trained.placement
    steps = code_steps(placement.data_code, counting, stop) if step_codes else ()
    if steps:
        # the first code holds through the settling
        steps[0] = (0.0, steps[0][1])
    text = lane_stimulus(context, trained.codes, placement, bits_sent, stop, steps, max_step)
    name = f"lane_{channel}_stepped" if step_codes else f"lane_{channel}"
    try:
        folder, cpu = context.simulate("lane", name, text, channel=channel, share=False)
    except SimulationError:
        failed_lane(context.vdd, figures)
        raise
    figures["cpu_s_per_bit"] = cpu / bits_total
    statistics = ngspice.statistics((folder / "lane.log").read_text())
    figures["time_points_per_bit"] = statistics["points"] / bits_total
    figures["iterations_per_bit"] = statistics["iterations"] / bits_total
    figures["circuit_equations"] = statistics["equations"]
    figures["cpu_ms_per_iteration"] = 1e3 * cpu / statistics["iterations"]
    table = ngspice.read_table(folder / "lane.txt", ["time", "pad", "even", "odd", "clk", "clkb", "supply"])
    try:
        if step_codes:
            stepped_figures(table, context.vdd, bits_sent, counting, steps, figures)
        else:
            lane_figures(table, context.vdd, bits_sent, trained, figures)
            latch_excursion(folder / "latch.txt", context.vdd, figures)
    finally:
        (folder / "figures.json").write_text(json.dumps(figures.values, indent=1))
    return table


def stepped_figures(table, vdd, bits_sent, counting, steps, figures):
    """Errors and the narrowest clk or clkb pulse while the data code steps."""
    compare_received(table, vdd, bits_sent, counting, figures)
    figures["code_steps"] = sum(1 for time, _ in steps if time >= counting)
    figures["first_code"] = steps[0][1]
    figures["last_code"] = steps[-1][1]
    t = table["time"]
    window = (counting, counting + COUNTED_BITS * UI)
    try:
        narrowest = min(measure.narrowest_pulse(t, table[name], vdd / 2, *window) for name in ("clk", "clkb"))
    except measure.MeasureError:
        narrowest = 0.0
    figures["narrowest_clock_pulse_ps"] = 1e12 * narrowest


DEMUXES = ("de", "do", "ee", "eo", "xe", "xo")
LATCH_NODES = latch_figures.latch_nodes([f"xlane.xdm{half}" for half in DEMUXES],
                                         [f"q{half}{bit}" for half in DEMUXES for bit in range(4)],
                                         "xlane.xdiv")


def latch_excursion(path, vdd, figures):
    """Largest level beyond vdd or vss that a demux4 or clkdiv latch node holds, over the counted bits."""
    table = ngspice.read_table(path, ["time", *LATCH_NODES])
    value, node = latch_figures.excursion(table, LATCH_NODES, vdd, start=TX_START + SETTLING)
    figures["latch_excursion_mv"] = 1e3 * value
    Path(path).with_name("latch_worst.txt").write_text(f"{node} {1e3 * value:.2f} mV\n")


def failed_lane(vdd, figures):
    """Figures of a lane run that ngspice could not finish: every bit an error, no eye, no margin."""
    figures["errors"] = COUNTED_BITS
    figures["bits"] = COUNTED_BITS
    figures["eye_mv"] = -1e3 * vdd
    figures["latch_excursion_mv"] = 1e3 * vdd
    no_margins(figures)


def no_margins(figures):
    for stage in ("retime", "div2", "div4", "word"):
        figures[f"{stage}_setup_ps"] = 0.0
        figures[f"{stage}_hold_ps"] = 0.0


def lane_figures(table, vdd, bits_sent, trained, figures):
    """Every figure of a lane run; a stopped clock or a closed eye gives failing values, never a gap.

    The model's levels carry the summer's compression (transfer), and the linear model's eye is printed beside
    them.
    """
    placement = trained.placement
    sample_phase = placement.sample_phase
    pulse = trained.table.pulse(trained.codes["ctle"])
    taps = wordmodel.tap_weights(trained.table, trained.codes)
    pad_pulse, transfer = trained.pad, trained.transfer
    t = table["time"]
    counting = TX_START + SETTLING
    window = (counting, counting + COUNTED_BITS * UI)
    compare_received(table, vdd, bits_sent, counting, figures)
    figures["pi_data_code"] = placement.data_code
    figures["pi_edge_code"] = placement.edge_code
    figures["clock_phase_ps"] = 1e12 * placement.clock_phase
    figures["phase_error_model_ps"] = abs(1e12 * placement.phase_error)

    # eye at the slicer inputs on the slicer clock edges, and the model on the same bits and phases
    instants = sampling_instants(table, vdd, sample_phase, bits_sent, counting)
    values, bits, levels, linear = [], [], [], []
    for half, (times, index, phase) in instants.items():
        values.append(measure.sample(t, table[half], times) if times.size else np.zeros(0))
        bits.append(bits_sent[index])
        if index.size:
            levels.append(model.prbs_levels(pulse, phase, bits_sent, taps, index, transfer))
            linear.append(model.prbs_levels(pulse, phase, bits_sent, taps, index))
        figures[f"sample_phase_{half}_ps"] = 1e12 * phase
    measured = np.mean([phase for _, _, phase in instants.values()])
    figures["phase_error_ps"] = abs(1e12 * ((measured - trained.opening.phase + UI / 2) % UI - UI / 2))
    bits = np.concatenate(bits)
    if 0 < bits.sum() < bits.size:
        eye = measure.eye_opening(np.concatenate(values), bits)
        eye_model = measure.eye_opening(np.concatenate(levels), bits)
        eye_linear = measure.eye_opening(np.concatenate(linear), bits)
    else:
        index = np.arange(64, 192)
        eye = -vdd
        eye_model = measure.eye_opening(model.prbs_levels(pulse, sample_phase, bits_sent, taps, index, transfer),
                                        bits_sent[index])
        eye_linear = measure.eye_opening(model.prbs_levels(pulse, sample_phase, bits_sent, taps, index),
                                         bits_sent[index])
    figures["eye_mv"] = 1e3 * eye
    figures["eye_model_mv"] = 1e3 * eye_model
    figures["eye_model_linear_mv"] = 1e3 * eye_linear
    figures["eye_error_pct"] = 100 * abs(eye_model - eye) / max(abs(eye), 1e-3)

    # clock path from its static start: a stopped clock never settles and has a duty error of 50%, and so has
    # the time from en to the clock's first cycle
    try:
        times, errors = measure.cycle_spacing_errors(t, table["clk"], table["clkb"], vdd / 2)
        if t[-1] - times[-1] > 2 * 2 * UI:
            raise measure.MeasureError("the clock stopped before the end of the run")
        if times[0] > EN_TIME:
            times, errors = np.concatenate(([EN_TIME], times)), np.concatenate(([0.5], errors))
        settling = measure.settling_time(times, errors, 0.0, DUTY_LIMIT, EN_TIME)
        counted = (times >= window[0]) & (times <= window[1])
        duty = float(np.mean(errors[counted])) if counted.any() else 0.5
    except measure.MeasureError:
        settling, duty = t[-1] - EN_TIME, 0.5
    figures["dcc_settling_ns"] = 1e9 * settling
    figures["duty_error_pct"] = 100 * duty

    # demux timing; a stage that never clocks has no margin
    try:
        demux_margins(table, vdd, *window, figures)
    except measure.MeasureError:
        no_margins(figures)

    # supply energy over the counted bits, clock path included
    energy = measure.energy_between(t, table["supply"] * vdd, *window)
    figures["energy_pj_per_bit"] = 1e12 * energy / COUNTED_BITS

    # edge samples against the bits on either side of them, and the model's on the ctle output
    edge_figures(table, vdd, bits_sent, counting, trained, figures)

    # baseline shift at the pads: measured less the linear prediction from the sent bits
    figures["pad_offset_mv"] = 1e3 * pad_offset(t, table["pad"], pad_pulse, bits_sent, TX_START, counting)


EDGE_ORDERS = {"odd first": [f"v(q{half}{bit})" for bit in range(4) for half in ("xo", "xe")],
               "even first": [f"v(q{half}{bit})" for bit in range(4) for half in ("xe", "xo")]}


def edge_stream(table, vdd, counting, order):
    t = table["time"]
    edges = measure.crossings(t, table["v(word_clk)"], vdd / 2, "both")
    samples = np.array([measure.sample(t, table[name], edges) for name in order])
    stream = (samples.T.reshape(-1) > vdd / 2).astype(int)
    return stream[np.repeat(edges, len(order)) >= counting][:COUNTED_BITS]


def align_edges(stream, bits_sent):
    """Offset of the edge stream into the sent bits, the edge after bit n being compared with bits n and n + 1:
    the offset at which the edges agree best with the bits where no transition lies between them."""
    best = None
    for offset in range(len(bits_sent) - stream.size - 1):
        before = bits_sent[offset:offset + stream.size]
        after = bits_sent[offset + 1:offset + 1 + stream.size]
        steady = before == after
        if not steady.any():
            continue
        agreement = float(np.mean(stream[steady] == before[steady]))
        if best is None or agreement > best[0]:
            best = (agreement, offset)
    if best is None:
        raise measure.MeasureError("no steady bit pairs to align the edge samples with")
    return best


def edge_figures(table, vdd, bits_sent, counting, trained, figures):
    """Share of transitions whose edge sample equals the earlier bit, from the edge demux outputs in the order
    that matches the bits best, and the same share from the model's ctle output at the edge phase."""
    found = None
    try:
        for order in EDGE_ORDERS.values():
            stream = edge_stream(table, vdd, counting, order)
            agreement, offset = align_edges(stream, bits_sent)
            if found is None or agreement > found[0]:
                found = (agreement, offset, stream)
    except measure.MeasureError:
        found = None
    if found is None:
        figures["edge_steady_agreement_pct"] = 0.0
        figures["edge_early_share_pct"] = 0.0
    else:
        agreement, offset, stream = found
        before = bits_sent[offset:offset + stream.size]
        after = bits_sent[offset + 1:offset + 1 + stream.size]
        moved = before != after
        figures["edge_steady_agreement_pct"] = 100 * agreement
        figures["edge_early_share_pct"] = 100 * float(np.mean(stream[moved] == before[moved])) if moved.any() else 0.0
    indices = np.arange(64, 192)
    figures["edge_early_share_model_pct"] = 100 * model.early_share(trained.ctle, trained.placement.edge_phase,
                                                                     bits_sent, indices)


def pad_offset(t, pad, pad_pulse, bits_sent, start, stop):
    """Mean differential at the pads over [start, stop] less what the sent bits alone would give there."""
    predicted = model.superpose(pad_pulse, bits_sent, start, t)
    return measure.mean_between(t, pad - predicted, start, stop)


# block simulations

PULSE_START = 1e-9
PULSE_RECORD = 26e-9
DUTY_LIMIT = 0.02


def code_lines(name, code, vdd):
    return "".join(f"v{name}{bit} {name}{bit} 0 {vdd * level:g}\n"
                   for bit, level in enumerate(stimulus.bit_levels(code, 4)))


PULSE_CODES = [range(0, 8), range(8, 16)]


def pulse_responses(context, channel, codes):
    """Pulse response at the slicer input for each CTLE code of codes, taps off, in one deck."""
    shape = stimulus.pulse(PULSE_START)
    text = (stimulus.pwl("vtxp", "txpe", shape) + stimulus.pwl("vtxn", "txne", stimulus.mirror(shape, 0.0))
            + f".csparam first={codes[0]}\n.csparam last={codes[-1]}\n"
            + f".tran 5p {PULSE_START + PULSE_RECORD:g} 0 20p\n")
    folder, _ = context.simulate("pulse", f"pulse_{channel}_{codes[0]}", text, channel=channel)
    pulses, ctle, pad = {}, {}, None
    for code in codes:
        table = ngspice.read_table(folder / f"pulse_{code}.txt", ["time", "out", "pad", "ctle"])
        t = table["time"]
        for name, found in (("out", pulses), ("ctle", ctle)):
            baseline = measure.mean_between(t, table[name], 0.5 * PULSE_START, PULSE_START)
            found[code] = model.Pulse(t - PULSE_START, table[name] - baseline)
        if code == 0:
            pad = model.Pulse(t - PULSE_START, table["pad"])
    return pulses, ctle, pad


def tap_weights(context, figures, ctle_code=8):
    """Weight that each tap code subtracts from the summer output for a decision of one, in volts."""
    folder, _ = context.simulate("taps", "taps", code_lines("c", ctle_code, context.vdd))
    weights = []
    for tap in ("tap1", "tap2"):
        plus = ngspice.read_table(folder / f"{tap}_1.txt", ["out", "cm"])
        minus = ngspice.read_table(folder / f"{tap}_-1.txt", ["out", "cm"])
        weights.append(-(plus["out"] - minus["out"]) / 2)
    figures["summer_cm_taps_0_v"] = plus["cm"][0]
    full = ngspice.read_table(folder / "full_1.txt", ["cm"])
    figures["summer_cm_taps_full_v"] = full["cm"][0]
    figures["tap1_weight_full_mv"] = 1e3 * weights[0][-1]
    figures["tap2_weight_full_mv"] = 1e3 * weights[1][-1]
    return weights


PAD_SWING = 0.2
SUMMER_GROUPS = {"tail": ["tail"], "pair": ["pair_p", "pair_n"],
                 "dac": [f"dac1_{bit}" for bit in range(6)] + [f"dac2_{bit}" for bit in range(5)]}


def summer_margins(context, figures):
    """Worst vds - vdsat of the summer's tail, main pair and dac sources over the pad, ctle and tap extremes."""
    folder, _ = context.simulate("summer_op", "summer_op", f".param pad_swing={PAD_SWING:g}\n")
    worst = {group: np.inf for group in SUMMER_GROUPS}
    for polarity in (1, -1):
        for ctle_code in (0, 15):
            for taps in (0, 1):
                columns = [name for names in SUMMER_GROUPS.values() for name in names]
                table = ngspice.read_table(folder / f"op_{polarity}_{ctle_code}_{taps}.txt", columns)
                for group, names in SUMMER_GROUPS.items():
                    worst[group] = min(worst[group], *(table[name][0] for name in names))
    figures["summer_tail_margin_mv"] = 1e3 * worst["tail"]
    figures["summer_pair_margin_mv"] = 1e3 * worst["pair"]
    figures["summer_dac_margin_mv"] = 1e3 * worst["dac"]


TRANSFER_CODE = 0


def front_end_transfer(context, figures):
    """Dc transfer of the ctle and of the summer with taps off, and the compression of each at the pads' full
    differential level. Returns the summer's, its output against its input, as a model.Transfer.

    The ctle runs at its bottom code, whose dc gain is the highest, so the summer's input reaches past the
    main pair's saturation.
    """
    folder, _ = context.simulate("transfer", "transfer", f".param code={TRANSFER_CODE}\n")
    table = ngspice.read_table(folder / "transfer.txt", ["pad", "ctle", "out"])
    try:
        ctle = model.Transfer(table["pad"], table["ctle"])
        summer = model.Transfer(table["ctle"], table["out"])
    except model.ModelError as error:
        raise SimulationError(f"{folder / 'transfer.txt'}: {error}") from None
    summer_input = ctle.output_at(2 * PAD_SWING) - ctle.offset_v
    figures["ctle_compression_pct"] = model.compression_pct(2 * PAD_SWING, ctle)
    figures["summer_compression_pct"] = model.compression_pct(summer_input, summer)
    figures["summer_gain"] = summer.gain_v_per_v
    figures["summer_limit_mv"] = 1e3 * (summer.output_v[-1] - summer.offset_v)
    return summer


TAP1_RUN = 30e-9
THRESHOLD_CODES = (0, 8, 16, 24, 31)
TRIM_CODE = 32


def threshold_level(path, vdd):
    """Input at the first decision of one on a rising ramp: halfway between the last zero and the first one."""
    table = ngspice.read_table(path, ["time", "vin", "q", "v(clk)"])
    t = table["time"]
    edges = measure.crossings(t, table["v(clk)"], vdd / 2, "rise")
    edges = edges[(edges > 5e-9) & (edges + 1.4e-9 < t[-1])]
    inputs = measure.sample(t, table["vin"], edges)
    ones = np.nonzero(measure.sample(t, table["q"], edges + 1.4e-9) > 0)[0]
    if not ones.size:
        return inputs[-1]
    if ones[0] == 0:
        return inputs[0]
    return (inputs[ones[0] - 1] + inputs[ones[0]]) / 2


def thresholds(context, figures, common):
    """Error slicer threshold at THRESHOLD_CODES, and the trim step from the thresholds at +/-TRIM_CODE.

    The input sits at the summer's own output common mode, because the threshold legs' share of the tail
    current moves with it (about 2 mV of threshold a mV at code 31).
    """
    vdd = context.vdd
    text = "\n".join([
        f"vck cke 0 pulse({vdd:g} 0 1n 100p 100p 0.7n 1.6n)",
        f".param common={common:g}",
    ]) + "\n"
    folder, _ = context.simulate("threshold", "threshold", text)
    levels = np.array([threshold_level(folder / f"threshold_{code}_0.txt", vdd) for code in THRESHOLD_CODES])
    raised = threshold_level(folder / f"threshold_0_{TRIM_CODE}.txt", vdd)
    lowered = threshold_level(folder / f"threshold_0_-{TRIM_CODE}.txt", vdd)
    trim_step = (raised - lowered) / (2 * TRIM_CODE)
    figures["threshold_top_mv"] = 1e3 * levels[-1]
    figures["trim_step_mv"] = 1e3 * trim_step
    return np.array(THRESHOLD_CODES), levels, trim_step


def tap1_loop(context):
    """Time from the even slicer's clock edge to the odd summer settling within 10% of its tap-1 step, in ps."""
    vdd = context.vdd
    ck = stimulus.clock(1e-9, TAP1_RUN, context.duty)
    swing = 0.4
    data = [(0.0, 0.0)]
    level = swing / 2
    for edge in np.arange(1e-9 + UI, TAP1_RUN, 2 * UI):
        data += [(edge - 50e-12, -level), (edge + 50e-12, level)]
        level = -level
    common = 0.8 * vdd
    text = "\n".join([
        stimulus.pwl("vckp", "ckpe", ck),
        stimulus.pwl("vckn", "ckne", stimulus.mirror(ck, stimulus.CLOCK_COMMON_MODE)),
        stimulus.pwl("vinep", "inep_src", [(t, common + v) for t, v in data]),
        stimulus.pwl("vinen", "inen_src", [(t, common - v) for t, v in data]),
        f"ven en 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd:g})",
        f".tran 5p {TAP1_RUN:g} 0 10p",
    ]) + "\n"
    folder, _ = context.simulate("tap1", "tap1", text, share=False)
    table = ngspice.read_table(folder / "tap1.txt", ["time", "odd", "v(clk)"])
    t, odd = table["time"], table["odd"]
    loops = []
    for rise in measure.crossings(t, table["v(clk)"], vdd / 2, "rise"):
        if rise < 12e-9 or rise + 1.5e-9 > t[-1]:
            continue
        # settled value well after the odd slicer's kickback; settling judged up to the odd sampling edge
        start, final = np.interp([rise, rise + 1.5e-9], t, odd)
        step = final - start
        if abs(step) < 0.02:
            continue
        inside = (t > rise) & (t < rise + UI)
        window_t = np.concatenate(([rise], t[inside], [rise + UI]))
        window_v = np.concatenate(([start], odd[inside], [np.interp(rise + UI, t, odd)]))
        loops.append(measure.settling_time(window_t, window_v, final, 0.1 * abs(step), rise))
    return 1e12 * max(loops) if loops else 1e12 * 2 * UI


@dataclass
class Placement:
    """Where the lane samples: the bench clock's seeded phase, the interpolator codes and the phases they give."""

    clock_phase: float
    data_code: int
    edge_code: int
    sample_phase: float
    edge_phase: float
    phase_error: float


@dataclass
class Trained:
    table: object
    codes: dict
    opening: model.Opening
    placement: Placement
    pad: model.Pulse
    ctle: model.Pulse
    transfer: model.Transfer


def bench_clock_phase(channel, corner):
    """First rising crossing of the bench clock after FIRST_RISE, drawn from a fixed seed for each run's name."""
    seed = [CLOCK_SEED, zlib.crc32(f"{channel} {corner}".encode())]
    return float(np.random.default_rng(seed).uniform(0, 2 * UI))


def place(phases, clock_phase, centre):
    """Data code whose sampling instant lies nearest the eye centre, modulo one UI, and the edge code half a UI
    later; phases are the delays of every code from the bench clock's rising crossing to clk rising."""
    instants = FIRST_RISE + clock_phase + np.asarray(phases) - TX_START
    data_code, error = model.nearest_instant(centre, instants, UI)
    edge_code = (data_code + EDGE_CODES) % PI_CODES
    edge_delay = (instants[edge_code] - instants[data_code]) % (2 * UI)
    return Placement(clock_phase, data_code, edge_code, centre + error, centre + error + edge_delay, error)


def sweep_parts():
    size = PI_CODES // PI_PARTS
    return [(first, first + size - 1) for first in range(0, PI_CODES, size)]


def interpolator_phases(context, folders):
    """Delay of every code through qgen, pi and dcc (s, one period unwrapped) and its duty error (%), from the
    sweep's parts."""
    phases, duties = [], []
    for (first, last), folder in zip(sweep_parts(), folders):
        part_phases, part_duties = pi_sweep.phases(folder, context.vdd, first, last)
        phases += list(part_phases)
        duties += list(part_duties)
    return 1e-12 * pi_sweep.unwrapped(phases), np.array(duties)


def submit_sweep(context, pool):
    return [pool.submit(context.simulate, "pi", f"pi_{first}",
                        pi_sweep.stimulus(context.vdd, context.duty, first, last))
            for first, last in sweep_parts()]


def interpolator(context, figures):
    """The interpolator sweep's figures, and its code table in the bench folder."""
    with ThreadPoolExecutor(PI_PARTS) as pool:
        folders = [job.result()[0] for job in submit_sweep(context, pool)]
    phases, duties = interpolator_phases(context, folders)
    lines = ["code phase_ps duty_error_pct"]
    lines += [f"{code} {1e12 * phase:.2f} {duty:.4f}" for code, (phase, duty) in enumerate(zip(phases, duties))]
    (context.folder / "pi_phases.txt").write_text("\n".join(lines) + "\n")
    for name, value in pi_sweep.figures(1e12 * phases, duties).items():
        figures[name] = value
    parts = [pi_sweep.output_figures(folder, first, last) for folder, (first, last) in zip(folders, sweep_parts())]
    figures["supply_ua"] = 1e6 * float(np.mean([current for current, *_ in parts]))
    figures["output_cm_min_v"] = min(low for _, low, _, _ in parts)
    figures["output_cm_max_v"] = max(high for _, _, high, _ in parts)
    figures["output_swing_min_mvppd"] = 1e3 * min(swing for *_, swing in parts)


def characterise(context, figures, channels, cases=None, lane=False):
    """Block simulations, the model fitted to them, the codes that rx_ctrl trains on it for each channel, and
    the interpolator codes that place the sample nearest the centre of the eye with the trained codes held.

    The model's own choice of codes only places the phase at which the logic trains. The summer's saturation
    margins are figures of the blocks bench.
    """
    # every block deck at once, one ngspice thread each: the pulse decks, the longest, beside the interpolator
    # sweep, the tap deck and the threshold deck that follows it, the summer's operating points (blocks) and
    # the transfer deck
    with ThreadPoolExecutor(len(channels) * len(PULSE_CODES) + PI_PARTS + 2) as pool:
        jobs = {(channel, codes[0]): pool.submit(pulse_responses, context, channel, codes)
                for channel in channels for codes in PULSE_CODES}
        sweep = submit_sweep(context, pool)
        side = None if lane else pool.submit(summer_margins, context, figures)
        transfer_job = pool.submit(front_end_transfer, context, figures)
        tap1, tap2 = tap_weights(context, figures)
        thr_codes, thr_levels, trim_step = thresholds(context, figures, figures["summer_cm_taps_0_v"])
        if side is not None:
            side.result()
        transfer = transfer_job.result()
        responses = {}
        for channel in channels:
            pulses, ctle, pad = {}, {}, None
            for codes in PULSE_CODES:
                part, part_ctle, part_pad = jobs[(channel, codes[0])].result()
                pulses.update(part)
                ctle.update(part_ctle)
                pad = part_pad if part_pad is not None else pad
            responses[channel] = (pulses, ctle, pad)
        phases, duties = interpolator_phases(context, [job.result()[0] for job in sweep])

    tables, peaks = {}, []
    for channel in channels:
        pulses = responses[channel][0]
        peaks += [float(pulse.v.max()) for pulse in pulses.values()]
        own = model.choose(pulses, tap1, tap2, wordmodel.OFFSET_BUDGET_V, wordmodel.DUTY_SPACING_S)
        figures[f"model_phase_{channel}_ps"] = 1e12 * own.phase
        table = wordmodel.make_table(context.corner, channel, own.phase, pulses, tap1, tap2, thr_codes, thr_levels,
                                     trim_step)
        path = context.folder / f"model_{channel}.json"
        wordmodel.write_table(table, path, TABLE_NOTE.format(channel=channel, corner=context.corner))
        if cases:
            wordmodel.write_table(table, Path(cases) / f"model_{channel}_{context.corner}.json",
                                  TABLE_NOTE.format(channel=channel, corner=context.corner))
        tables[channel] = (table, path)

    # training on the model in Icarus, both channels at once; each in a process of its own, because the cocotb
    # runner takes the simulator's python path from sys.path
    with ProcessPoolExecutor(len(channels)) as pool:
        jobs = {channel: pool.submit(context.train, path, f"train_{channel}", TRAIN_SEED)
                for channel, (_, path) in tables.items()}
        runs = {channel: job.result() for channel, job in jobs.items()}

    # the eye with every trained code held, sampled at the interpolator code nearest its centre
    figures["pi_duty_error_pct"] = float(np.max(np.abs(duties)))
    results = {}
    for channel in channels:
        table, trained = tables[channel][0], runs[channel]
        codes = dict(trained["codes"])
        opening = wordmodel.trained_opening(table, codes)
        placement = place(phases, bench_clock_phase(channel, context.corner), opening.phase)
        codes.update(pi_data=placement.data_code, pi_edge=placement.edge_code, trim_xe=0, trim_xo=0)
        figures[f"train_status_{channel}"] = trained["status"]
        figures[f"words_to_trained_{channel}"] = trained["words_to_trained"]
        for name in ("ctle", "tap1", "tap2", "thr", "trim_de", "trim_do", "trim_ee", "trim_eo", "pi_data", "pi_edge"):
            figures[f"{name}_code_{channel}"] = codes[name]
        trained_ok = trained["status"] == 0
        figures[f"margin_{channel}_ui"] = (model.margin_at(opening, placement.sample_phase, table.duty_spacing_s)
                                           if trained_ok else 0.0)
        figures[f"margin_centre_{channel}_ui"] = opening.margin_ui if trained_ok else 0.0
        figures[f"eye_centre_{channel}_ps"] = 1e12 * opening.phase
        figures[f"clock_phase_{channel}_ps"] = 1e12 * placement.clock_phase
        figures[f"phase_error_{channel}_ps"] = abs(1e12 * placement.phase_error)
        figures[f"eye_worst_{channel}_mv"] = 1e3 * opening.eye
        figures[f"main_cursor_{channel}_mv"] = 1e3 * float(table.pulse(codes["ctle"]).at(opening.phase))
        figures[f"dlev_{channel}_mv"] = 1e3 * (table.threshold_v(codes["thr"]) - table.thr_v[0])
        pulses, ctle, pad = responses[channel]
        results[channel] = Trained(table, codes, opening, placement, pad, ctle[codes["ctle"]], transfer)

    # the threshold's reach over the largest main cursor of either channel at this corner
    if len(channels) == 2:
        figures["thr_headroom"] = (thr_levels[-1] - thr_levels[0]) / max(peaks)
    return results


TRAIN_SEED = 1
CLOCK_SEED = 1
FIRST_RISE = 1e-9
PI_CODES = 128
PI_PARTS = 2
EDGE_CODES = PI_CODES // 4
TABLE_NOTE = ("Cursor tables of the {channel} channel at {corner}: the response at the slicer input for every CTLE "
              "code on a 10 ps grid, tap weights, thresholds and trim step. Generated by make cases (the blocks "
              "bench at {corner} with the leaf cells of circuits/ and the extracted dfe_half); do not edit.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abateslicer.lane")
    parser.add_argument("bench", choices=["blocks", "taps", "tap1", "pi", "lane_long", "lane_short"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", help="netlists of the cells in place of circuits/, extractions among them")
    parser.add_argument("--cases", help="folder that gets a copy of the cursor tables (blocks only)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's, V")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's, C")
    parser.add_argument("--duty", type=float, default=BENCH_DUTY, help="bench clock duty, 0.55 for 55%%")
    parser.add_argument("--train-temp", type=float, help="temperature of the blocks and the training, C (lanes)")
    parser.add_argument("--step-codes", action="store_true",
                        help="step the data interpolator code while the bits flow (lanes)")
    parser.add_argument("--max-step", type=float, help="largest time step of the lane transient, ps (lanes)")
    arguments = parser.parse_args(argv)
    train_temp = os.environ.get("SIGNOFF_TRAIN_TEMP") if os.environ.get("SIGNOFF_HEADER") else arguments.train_temp
    context = Context.from_arguments(arguments)
    figures = Figures()
    figures["vdd_v"] = context.vdd
    figures["temp_c"] = context.temp
    figures["clock_in_duty_pct"] = 100 * context.duty
    try:
        if arguments.bench == "tap1":
            figures["loop_ps"] = tap1_loop(context)
        elif arguments.bench == "taps":
            tap_weights(context, figures)
        elif arguments.bench == "pi":
            interpolator(context, figures)
        elif arguments.bench == "blocks":
            characterise(context, figures, ["long", "short"], arguments.cases)
        else:
            channel = arguments.bench.split("_")[1]
            trainer = context
            if train_temp is not None:
                figures["train_temp_c"] = float(train_temp)
                trainer = context.at_temperature(float(train_temp), "trained")
            trained = characterise(trainer, figures, [channel], lane=True)[channel]
            run_lane(context, figures, channel, trained, arguments.step_codes,
                     arguments.max_step and 1e-12 * arguments.max_step)
    finally:
        figures.print()


if __name__ == "__main__":
    main()
