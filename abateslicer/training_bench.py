"""cocotb module of one training: rx_ctrl from reset release to trained or fail on the word model."""

import json
import os

import cocotb

from abateslicer import harness, wordmodel

TRACED = ("ctle", "tap1", "tap2", "thr", "trim_de", "trim_do", "trim_ee", "trim_eo")


@cocotb.test()
async def training(dut):
    table = wordmodel.read_table(os.environ["ABATESLICER_TABLE"])
    model = wordmodel.WordModel(table, seed=int(os.environ["ABATESLICER_SEED"]))
    limit = int(os.environ["ABATESLICER_WORDS"])
    lane = harness.Lane(dut, model)
    await lane.start()

    # the codes and state at every word where one of them changed
    trace = []
    trained = dut.trained_o
    for _ in range(limit):
        await lane.word()
        codes, _, _ = lane.last
        point = [lane.words, lane.state()] + [codes[key] for key in TRACED]
        if not trace or trace[-1][1:] != point[1:]:
            trace.append(point)
        if int(trained.value) or lane.state() == harness.STATES.index("fail"):
            break
    status = await lane.status()
    words = await lane.read_wide("words_low", "words_high")
    result = {
        "codes": lane.codes(),
        "words_to_trained": words,
        "status": status["fail_code"] if status["fail"] else (0 if status["trained"] else -1),
        "state": status["state"],
        "saturated": status["saturated"],
        "model_words": lane.words,
        "trace_keys": ["words", "state"] + list(TRACED),
        "trace": trace,
    }
    with open(os.environ["ABATESLICER_RESULT"], "w") as file:
        json.dump(result, file)
