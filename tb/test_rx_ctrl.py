import os

import cocotb

from abateslicer import harness, prbs, rtl, wordmodel
from abateslicer.harness import ADDRESS, FAILS, PRBS_CLEAR, RESTART, RUN, STATES

CASES = rtl.ROOT / "tests" / "cases"
TRAIN_LIMIT = 100_000
MARGIN_UI = 0.15
PRBS_BITS = 10_000
SHORT_CTLE_MAX = 3
DCC_WAIT = 64

RESET_VALUES = {
    "control": RUN, "status": 0, "override": 0, "ctle": 0, "tap1": 0, "tap2": 0, "thr": 0,
    "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0,
    "cm_wait": 898, "dcc_wait": DCC_WAIT, "cal_window": 16, "cal_timeout": 12288, "adapt_min": 4096,
    "adapt_timeout": 32768, "step": 0x111, "tap_depth": 64, "thr_depth": 16, "ctle_window": 512,
    "dead_zone": 2304,
}
SETTING_MASKS = {
    "cm_wait": 0xFFFF, "dcc_wait": 0xFFFF, "cal_window": 0xFF, "cal_timeout": 0xFFFF, "adapt_min": 0xFFFF,
    "adapt_timeout": 0xFFFF, "step": 0x777, "tap_depth": 0xFFF, "thr_depth": 0xFFF, "ctle_window": 0xFFF,
    "dead_zone": 0xFFFF,
}


def table(channel):
    return wordmodel.read_table(CASES / f"model_{channel}_tt.json")


async def started(dut, model):
    lane = harness.Lane(dut, model)
    await lane.start()
    cocotb.start_soon(lane.watch_trained())
    return lane


async def until_done(lane, limit):
    """Words until trained or fail, at most limit."""
    fail = STATES.index("fail")
    for _ in range(limit):
        await lane.word()
        if int(lane.dut.trained_o.value) or lane.state() == fail:
            return True
    return False


async def shorten_wait(lane):
    await lane.write("cm_wait", 1)


def check(failures, condition, text):
    if not condition:
        failures.append(text)


def finish(dut, failures):
    for text in failures:
        dut._log.error(text)
    assert not failures, "; ".join(failures)


async def train(dut, channel, seed):
    model_table = table(channel)
    lane = await started(dut, wordmodel.WordModel(model_table, seed=seed))
    done = await until_done(lane, TRAIN_LIMIT)
    return lane, model_table, done


@cocotb.test()
async def long_channel(dut):
    """Trained within 10^5 words, error-free PRBS7 after it, and a timing margin of at least 0.15 UI."""
    failures = []
    lane, model_table, done = await train(dut, "long", seed=1)
    words = lane.words
    status = await lane.status()
    check(failures, done and status["trained"], f"not trained within {TRAIN_LIMIT} words: {status}")
    if failures:
        finish(dut, failures)

    codes = lane.codes()
    await lane.write("control", RUN | PRBS_CLEAR)
    compared = wrong = 0
    while compared < PRBS_BITS + 16 * 8:
        await lane.word()
        _, data, _ = lane.last
        wrong += sum(int(a != b) for a, b in zip(data, lane.model.sent[-16:]))
        compared += 16
    errors = await lane.read_wide("errors_low", "errors_high")
    bits = await lane.read_wide("bits_low", "bits_high")
    dut._log.info(f"trained in {words} words at {codes}; {errors} errors in {bits} bits, model {wrong} in {compared}")
    check(failures, bits >= PRBS_BITS, f"PRBS checker counted {bits} bits")
    check(failures, errors == 0, f"PRBS checker counted {errors} errors")
    check(failures, wrong == 0, f"{wrong} of {compared} model decisions differ from the bits sent")

    value = wordmodel.trained_margin(model_table, codes)
    dut._log.info(f"trained margin {value:.3f} UI")
    check(failures, value >= MARGIN_UI, f"trained margin {value:.3f} UI")
    check(failures, lane.trained_rises == 1, f"trained rose {lane.trained_rises} times")
    finish(dut, failures)


@cocotb.test()
async def short_channel(dut):
    """Trained within 10^5 words with the CTLE code at most 3 and a timing margin of at least 0.15 UI."""
    failures = []
    lane, model_table, done = await train(dut, "short", seed=2)
    status = await lane.status()
    check(failures, done and status["trained"], f"not trained within {TRAIN_LIMIT} words: {status}")
    codes = lane.codes()
    dut._log.info(f"trained in {lane.words} words at {codes}")
    check(failures, codes["ctle"] <= SHORT_CTLE_MAX, f"CTLE code {codes['ctle']} above {SHORT_CTLE_MAX}")
    if codes["ctle"] <= SHORT_CTLE_MAX:
        value = wordmodel.trained_margin(model_table, codes)
        dut._log.info(f"trained margin {value:.3f} UI")
        check(failures, value >= MARGIN_UI, f"trained margin {value:.3f} UI")
    finish(dut, failures)


@cocotb.test()
async def trim_saturation(dut):
    """An offset beyond the trim range on the odd data slicer saturates calibration and never trains."""
    failures = []
    model_table = table("long")
    beyond = 1.2 * wordmodel.TRIM_MAX * model_table.trim_step_v
    lane = await started(dut, wordmodel.WordModel(model_table, seed=3, offsets_v={"do": beyond}))
    await shorten_wait(lane)

    fail = STATES.index("fail")
    trained_words = 0
    for _ in range(20_000):
        await lane.word()
        trained_words += int(dut.trained_o.value)
        if lane.state() == fail:
            break
    status = await lane.status()
    dut._log.info(f"status {status} after {lane.words} words, trims {lane.codes()}")
    check(failures, status["state"] == fail and status["fail"], f"not in the fail state: {status}")
    check(failures, FAILS[status["fail_code"]] == "cal_saturated", f"fail code {status['fail_code']}")
    check(failures, status["saturated"] == 1 << wordmodel.SLICERS.index("do"), f"saturated {status['saturated']:04b}")
    check(failures, lane.codes()["trim_do"] == wordmodel.TRIM_MAX, f"trim_do {lane.codes()['trim_do']}")

    # trained must stay low while the lane keeps running
    for _ in range(200):
        await lane.word()
        trained_words += int(dut.trained_o.value)
    check(failures, trained_words == 0 and lane.trained_rises == 0, "trained was asserted")
    finish(dut, failures)


async def words_in_state(lane, state, limit):
    """Words spent in state from the first word seen in it, with dcc_en and cal sampled every word."""
    index = STATES.index(state)
    while lane.state() != index:
        await lane.word()
    words = 0
    dcc_en = set()
    cal = set()
    while lane.state() == index and words < limit:
        dcc_en.add(int(lane.dut.dcc_en_o.value))
        cal.add(int(lane.dut.cal_o.value))
        await lane.word()
        words += 1
    return words, dcc_en, cal


async def timeout_run(lane, settings):
    """Restart with short waits and the given settings, and return the status once failed or trained."""
    for name, value in {"cm_wait": 1, **settings}.items():
        await lane.write(name, value)
    await lane.write("control", RUN | RESTART)
    await until_done(lane, TRAIN_LIMIT)
    return await lane.status()


@cocotb.test()
async def sequencer_waits(dut):
    """Default common-mode wait, the dcc wait, and each time-out ending in the fail state with its code."""
    failures = []
    required = int(os.environ["ABATESLICER_CM_WAIT_WORDS"])
    lane = await started(dut, None)

    cm_words, dcc_en, cal = await words_in_state(lane, "cm_wait", 4 * required)
    check(failures, dcc_en == {0} and cal == {0}, "dcc_en or cal asserted in the common-mode wait")
    lane.model = wordmodel.WordModel(table("long"), seed=4)
    dcc_words, dcc_en, cal = await words_in_state(lane, "dcc_wait", 2 * DCC_WAIT)
    check(failures, dcc_en == {1} and cal == {0}, "dcc_en low or cal asserted in the dcc wait")

    cm_wait = 64 * await lane.read("cm_wait")
    dut._log.info(f"common-mode wait {cm_words} words (register {cm_wait}, needed {required}), "
                  f"dcc wait {dcc_words} words")
    check(failures, cm_wait >= required, f"default common-mode wait {cm_wait} words, {required} needed")
    check(failures, cm_words == cm_wait, f"common-mode wait lasted {cm_words} words")
    check(failures, dcc_words == DCC_WAIT, f"dcc wait lasted {dcc_words} words")
    words, dcc_en, cal = await words_in_state(lane, "cal_first", 20_000)
    check(failures, dcc_en == {1} and cal == {1}, "dcc_en or cal low in calibration")

    for settings, expected in (({"cal_timeout": 10}, "cal_timeout"),
                               ({"cal_timeout": 12288, "adapt_timeout": 100}, "adapt_timeout")):
        status = await timeout_run(lane, settings)
        dut._log.info(f"{settings}: status {status}")
        check(failures, status["state"] == STATES.index("fail") and status["fail"], f"{settings}: not failed")
        check(failures, FAILS[status["fail_code"]] == expected, f"{settings}: fail code {status['fail_code']}")
        check(failures, int(dut.dcc_en_o.value) == 1 and int(dut.cal_o.value) == 0, f"{settings}: outputs")
    check(failures, lane.trained_rises == 0, "trained was asserted")
    finish(dut, failures)


@cocotb.test()
async def ctle_offsets(dut):
    """Offsets that move with the CTLE and tap-1 codes are calibrated out at the trained CTLE code.

    Calibration forces the taps to zero, so the residual is judged there; a calibration run with live taps
    would trim in the tap-dependent part and miss by it.
    """
    failures = []
    model_table = table("long")
    offsets = {"de": 9e-3, "do": -7e-3, "ee": 5e-3, "eo": -11e-3}
    per_code = {"de": 1.5e-3, "do": -1.5e-3, "ee": -1.5e-3, "eo": 1.5e-3}
    per_tap = {"de": 0.3e-3, "do": 0.3e-3, "ee": -0.3e-3, "eo": -0.3e-3}
    model = wordmodel.WordModel(model_table, seed=5, offsets_v=offsets, ctle_offset_v=per_code,
                                tap_offset_v=per_tap)
    lane = await started(dut, model)
    await shorten_wait(lane)
    done = await until_done(lane, TRAIN_LIMIT)
    status = await lane.status()
    check(failures, done and status["trained"], f"not trained: {status}")

    codes = lane.codes()
    limit = model_table.trim_step_v + model.noise_v
    residual = model.residual_offsets(codes | {"tap1": 0, "tap2": 0})
    dut._log.info(f"codes {codes}; residual offsets, mV: "
                  + ", ".join(f"{slicer} {1e3 * value:.2f}" for slicer, value in residual.items()))
    check(failures, codes["ctle"] > 0 and codes["tap1"] > 0,
          "the CTLE or tap-1 code never moved, so the case tests nothing")
    for slicer, value in residual.items():
        check(failures, abs(value) <= limit, f"{slicer} residual {1e3 * value:.2f} mV over {1e3 * limit:.2f}")
    finish(dut, failures)


class Pattern:
    """PRBS7 on the data and error ports, the word model's interface without a channel."""

    def __init__(self):
        self.bits = prbs.prbs7(127 * 16)
        self.words = 0

    def step(self, codes):
        first = 16 * (self.words % 127)
        self.words += 1
        word = [int(bit) for bit in self.bits[first:first + 16]]
        return word, word


@cocotb.test()
async def registers(dut):
    """Reset values, read-back of every code and setting, overrides on the outputs, PRBS counters and generator."""
    failures = []
    lane = await started(dut, None)
    control = await lane.read("control")
    check(failures, control == RUN, f"control reads {control:#x} after reset")
    await lane.write("control", 0)

    # reset values, with the sequencer held in reset
    for name, value in dict(RESET_VALUES, control=0).items():
        read = await lane.read(name)
        check(failures, read == value, f"{name} reads {read:#x} after reset, {value:#x} expected")

    # codes: read back, driven on the outputs, override bits set
    written = {"ctle": 11, "tap1": 45, "tap2": 19, "thr": 23, "trim_de": -17, "trim_do": 63, "trim_ee": -63,
               "trim_eo": 5}
    for name, value in written.items():
        await lane.write(name, harness.to_sign_magnitude(value) if name.startswith("trim") else value)
    await lane.word()
    codes = lane.codes()
    for name, value in written.items():
        read = await lane.read(name)
        read = harness.from_sign_magnitude(read) if name.startswith("trim") else read
        check(failures, read == value, f"{name} reads {read}, {value} written")
        check(failures, codes[name] == value, f"{name} output {codes[name]}, {value} written")
    override = await lane.read("override")
    check(failures, override == 0xFF, f"override reads {override:#x} after every code was written")

    # settings
    for name, mask in SETTING_MASKS.items():
        for pattern in (0xA5A5, 0x5A5A):
            await lane.write(name, pattern)
            read = await lane.read(name)
            check(failures, read == pattern & mask, f"{name} reads {read:#x}, {pattern & mask:#x} expected")
    for name, value in RESET_VALUES.items():
        if name in SETTING_MASKS:
            await lane.write(name, value)

    # overrides hold against the loops, and a cleared bit hands the code back
    lane.model = wordmodel.WordModel(table("long"), seed=6)
    await shorten_wait(lane)
    await lane.write("tap1", 40)
    await lane.write("override", 0x02)
    await lane.write("control", RUN)
    adapt = STATES.index("adapt_first")
    held = set()
    while lane.state() != adapt:
        await lane.word()
        if not int(dut.cal_o.value):
            held.add(int(dut.tap1_o.value))
    for _ in range(600):
        await lane.word()
        held.add(int(dut.tap1_o.value))
    check(failures, held == {40}, f"overridden tap1 output took {sorted(held)}")
    others = lane.codes()
    check(failures, others["thr"] != written["thr"] or others["ctle"] != written["ctle"],
          "codes without an override did not move")
    await lane.write("override", 0)
    for _ in range(600):
        await lane.word()
    tap1 = int(dut.tap1_o.value)
    check(failures, tap1 < 40, f"tap1 stayed at {tap1} after its override was cleared")

    # received word in bit order, and the prbs generator against prbs7()
    lane.model = Pattern()
    words = []
    for _ in range(8):
        await lane.word()
        words.append(int(dut.prbs_o.value))
        received = int(dut.data_o.value)
        sent = sum(bit << n for n, bit in enumerate(lane.last[1]))
        check(failures, received == sent, f"data_o {received:#06x} for the word {sent:#06x}")
    stream = "".join(str(int(bit)) for bit in prbs.prbs7(2 * 127 * 16))
    first = "".join(str(word >> n & 1) for word in words[:1] for n in range(16))
    start = stream.find(first)
    sequence = "".join(str(word >> n & 1) for word in words for n in range(16))
    check(failures, start >= 0 and stream[start:start + len(sequence)] == sequence,
          "prbs_o is not prbs7() in word order")

    # prbs checker: every isolated error counts three times
    await lane.write("control", PRBS_CLEAR)
    cleared = lane.words
    injected = 0
    for word in range(400):
        if word % 7 == 3:
            lane.flip = 1 << (word % 13)
            injected += 1
        await lane.word()
    await lane.write("control", 0)

    # the clear lands one edge after its write, and the snapshot holds the count before its own edge
    errors = await lane.read("errors_low")
    counted_words = lane.words - cleared - 2
    errors |= await lane.read("errors_high") << 16
    bits = await lane.read_wide("bits_low", "bits_high")
    dut._log.info(f"{injected} errors injected: {errors} counted in {bits} bits")
    check(failures, errors == 3 * injected, f"{errors} errors counted for {injected} injected")
    check(failures, bits == 16 * counted_words, f"{bits} bits counted over {counted_words} words")
    finish(dut, failures)
