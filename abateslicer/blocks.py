"""Block decks of the lane script: pulse responses, tap weights, the summer's operating points, the front end's
dc transfer, the error slicer's thresholds and the tap-1 loop."""

import numpy as np

from abateslicer import measure, model, ngspice, stimulus
from abateslicer.ngspice import SimulationError

UI = stimulus.UI

# the tap-1 bench's enable, as the lane's
EN_TIME = 6e-9

PULSE_START = 1e-9
PULSE_RECORD = 26e-9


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


# the dcc's loop starts on the second clk rise after en and takes up to about 10 ns to correct the 45% bench
# clock, and an unsettled clk edge moves the odd slicer's kickback into the loop's window; ten edges after that
TAP1_FIRST = EN_TIME + 14e-9
TAP1_RUN = TAP1_FIRST + 18e-9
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
    folder, _ = context.simulate("tap1", "tap1", text)
    table = ngspice.read_table(folder / "tap1.txt", ["time", "odd", "v(clk)"])
    t, odd = table["time"], table["odd"]
    loops = []
    for rise in measure.crossings(t, table["v(clk)"], vdd / 2, "rise"):
        if rise < TAP1_FIRST or rise + 1.5e-9 > t[-1]:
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
