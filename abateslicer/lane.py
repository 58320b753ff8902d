"""Lane script: the benches blocks, taps, tap1, pi, dcc, lane_long and lane_short at one corner.

    python -m abateslicer.lane blocks|taps|tap1|pi|pi_carry|dcc|lane_long|lane_short [--corner tt] [--cells FILE]
        [--vdd 1.14] [--temp 125] [--duty 0.55] [--train-temp -40] [--step-delay-ps 400]

Under signoff the corner, header and cell netlist come from $SIGNOFF_*, and the supply, temperature, bench clock
duty and training temperature from $SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_DUTY (or $SIGNOFF_DUTY_IN) and
$SIGNOFF_TRAIN_TEMP (`--at`); outside it, from the options, the locked corner and the project's circuits (or
--cells). A lane bench characterises the blocks, fits the model and trains rx_ctrl (abateslicer.characterise),
and then runs the transistor lane with the trained codes and the interpolator codes that place its sample; with
a training temperature it takes both from the blocks and the training at that temperature and runs the lane at
its own. Each stage writes a line to stderr as it starts and ends, and the figures go to stdout.
"""

import argparse
import json
import os
import time
from pathlib import Path

import numpy as np

from abateslicer import (blocks, characterise, dcc_start, latch_figures, measure, model, netlist, ngspice, pi_carry,
                         pi_sweep, prbs, stimulus, wordmodel)
from abateslicer.context import BENCH_DUTY, Context, Figures, cpu_s
from abateslicer.ngspice import SimulationError
from abateslicer.placement import FIRST_RISE, TX_START

UI = stimulus.UI
PI_CODES = pi_sweep.CODES

# qgen locks and both duty-cycle loops settle within 90 ns of the start at every corner
SETTLING = 90e-9
COUNTED_BITS = 256
WORD_BITS = 16
# the code-stepping lane walks a step a word from its placed code to the nearest carry, starting while the clock
# path settles, and then crosses the carry every word at the pin delay given, and at that delay less and more
# one and two quarter steps, because the line through the placed code predicts a clk rise to half a step
CARRY_SPAN = 32
WALK_START = 30e-9
CARRY_DELAY_OFFSETS = (0.0, -6.25e-12, 6.25e-12, -12.5e-12, 12.5e-12)
# each esd diode's series resistance and junction capacitance make a node of about 0.2 ps, and each cap_cmim's
# 55 mohm series resistance one of about 0.1 fs, on which the trapezoidal rule rings until newton stops: at 40 ps
# on the diodes, and at 20 ps lane_long at ss stopped once the interpolators' tail capacitors came; 15 ps, the
# pi sweep's step, ran that deck through; the lane takes the sweep's step, so that the clock path's delay in the
# lane is integrated as in the phases that place its samples
MAX_STEP = pi_sweep.MAX_STEP
# the last counted bit reaches the logic within a word_clk half period and one capture after the counted UIs
TAIL = 12e-9
EN_TIME = 6e-9
RSTB_TIME = 10e-9
DUTY_LIMIT = 0.02


# lane run

def lane_stimulus(context, codes, placement, bits_sent, stop, steps=()):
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
    text.append(f".tran 5p {stop:g} 0 {MAX_STEP:g}")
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
        last = len(bits_sent) - int(np.ceil((sample_phase + blocks.PULSE_START) / UI)) - 2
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


def nearest_carry(code):
    """The carry (c, c + 1) of the interpolator code nearest code, c one of 31, 63, 95 and 127, and the side of it
    (c or c + 1) that code reaches first."""
    carries = [CARRY_SPAN * (index + 1) - 1 for index in range(PI_CODES // CARRY_SPAN)]
    distance = {carry: (carry + 0.5 - code) % PI_CODES for carry in carries}
    carry = min(carries, key=lambda each: min(distance[each], PI_CODES - distance[each]))
    side = carry if distance[carry] < PI_CODES / 2 else (carry + 1) % PI_CODES
    return carry, side


def carry_steps(placement, start, stop, delay):
    """(time, data code) changes: from the placed code a step a word to the nearest carry, then across it and
    back every word until stop; each change comes a delay (cycled through CARRY_DELAY_OFFSETS) after a clk rise,
    predicted on the line of one step a code through the placed code."""
    first = placement.data_code
    carry, side = nearest_carry(first)
    direction = 1 if (side - first) % PI_CODES < PI_CODES / 2 else -1
    codes = [first]
    while codes[-1] != side:
        codes.append((codes[-1] + direction) % PI_CODES)
    other = (carry + 1) % PI_CODES if side == carry else carry
    period = pi_sweep.PERIOD
    word = WORD_BITS * UI
    steps = [(0.0, first)]
    time, index = start, 0
    while time < stop:
        if len(codes) > 1:
            code = codes.pop(1)
        else:
            code = other if steps[-1][1] == side else side
        offset = CARRY_DELAY_OFFSETS[index % len(CARRY_DELAY_OFFSETS)]
        current = steps[-1][1]
        shift = ((current - first + PI_CODES / 2) % PI_CODES - PI_CODES / 2) * pi_sweep.STEP_PS * 1e-12
        rise = TX_START + placement.sample_phase + shift
        rise += period * np.ceil((time - rise) / period)
        steps.append((float(rise + delay + offset), code))
        time += word
        index += 1
    return steps


def run_lane(context, figures, channel, trained, step_delay=None):
    bits_total = int((SETTLING + COUNTED_BITS * UI + TAIL) / UI)
    bits_sent = prbs.prbs7(bits_total)
    stop = TX_START + bits_total * UI
    counting = TX_START + SETTLING
    figures["mos_devices"] = netlist.mos_count(context.setup(), "rx_lane")
    placement = trained.placement
    step_codes = step_delay is not None
    steps = carry_steps(placement, WALK_START, stop - TAIL, step_delay) if step_codes else ()
    text = lane_stimulus(context, trained.codes, placement, bits_sent, stop, steps)
    name = f"lane_{channel}_stepped" if step_codes else f"lane_{channel}"

    def progress(time_s):
        context.stages.say(f"lane transient at {1e9 * time_s:.1f} ns of {1e9 * stop:.1f} ns")

    try:
        with context.stages.stage("lane transient"):
            folder, cpu = context.simulate("lane", name, text, channel=channel, progress=progress)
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
            stepped_figures(table, context.vdd, bits_sent, counting, steps, step_delay, figures)
        else:
            lane_figures(table, context.vdd, bits_sent, trained, figures)
            latch_excursion(folder / "latch.txt", context.vdd, figures)
    finally:
        (folder / "figures.json").write_text(json.dumps(figures.values, indent=1))
    return table


def stepped_figures(table, vdd, bits_sent, counting, steps, step_delay, figures):
    """Errors, the narrowest clk or clkb pulse and the carry crossings while the data code steps."""
    compare_received(table, vdd, bits_sent, counting, figures)
    counted = [(time, code) for time, code in steps if time >= counting]
    crossings = [time for (_, before), (time, after) in zip(steps, steps[1:])
                 if time >= counting and before // CARRY_SPAN != after // CARRY_SPAN]
    figures["code_steps"] = len(counted)
    figures["carry_crossings"] = len(crossings)
    figures["first_code"] = steps[0][1]
    figures["carry_code"] = nearest_carry(steps[0][1])[0]
    figures["step_delay_ps"] = 1e12 * step_delay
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abateslicer.lane")
    parser.add_argument("bench", choices=["blocks", "taps", "tap1", "pi", "pi_carry", "dcc", "lane_long", "lane_short"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", help="netlists of the cells in place of circuits/, extractions among them")
    parser.add_argument("--cases", help="folder that gets a copy of the cursor tables (blocks only)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's, V")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's, C")
    parser.add_argument("--duty", type=float, default=BENCH_DUTY, help="bench clock duty, 0.55 for 55%%")
    parser.add_argument("--train-temp", type=float, help="temperature of the blocks and the training, C (lanes)")
    parser.add_argument("--step-delay-ps", type=float,
                        help="walk the data interpolator code to the nearest carry and cross it every word, this "
                             "long after a clk rise, while the bits flow (lanes)")
    arguments = parser.parse_args(argv)
    train_temp = os.environ.get("SIGNOFF_TRAIN_TEMP") if os.environ.get("SIGNOFF_HEADER") else arguments.train_temp
    context = Context.from_arguments(arguments)
    figures = Figures()
    figures["vdd_v"] = context.vdd
    figures["temp_c"] = context.temp
    figures["clock_in_duty_pct"] = 100 * context.duty
    started = time.monotonic()
    try:
        if arguments.bench == "tap1":
            with context.stages.stage("tap-1 deck"):
                figures["loop_ps"] = blocks.tap1_loop(context)
        elif arguments.bench == "taps":
            with context.stages.stage("tap deck"):
                blocks.tap_weights(context, figures)
        elif arguments.bench == "pi":
            pi_sweep.bench(context, figures)
        elif arguments.bench == "pi_carry":
            pi_carry.bench(context, figures)
        elif arguments.bench == "dcc":
            dcc_start.bench(context, figures)
        elif arguments.bench == "blocks":
            characterise.characterise(context, figures, ["long", "short"], arguments.cases)
        else:
            channel = arguments.bench.split("_")[1]
            trainer = context
            if train_temp is not None:
                figures["train_temp_c"] = float(train_temp)
                trainer = context.at_temperature(float(train_temp), "trained")
            trained = characterise.characterise(trainer, figures, [channel], lane=True)[channel]
            step_delay = None if arguments.step_delay_ps is None else 1e-12 * arguments.step_delay_ps
            run_lane(context, figures, channel, trained, step_delay)
    finally:
        # the bench's own cost: this process and every simulation and training that it ran
        figures["cpu_s"] = cpu_s()
        figures["wall_s"] = time.monotonic() - started
        figures.print()


if __name__ == "__main__":
    main()
