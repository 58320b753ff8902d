"""cocotb module of one training: rx_ctrl from reset release to trained or fail on the word model."""

import json
import os

import cocotb

from abateslicer import harness, wordmodel


@cocotb.test()
async def training(dut):
    table = wordmodel.read_table(os.environ["ABATESLICER_TABLE"])
    model = wordmodel.WordModel(table, seed=int(os.environ["ABATESLICER_SEED"]))
    limit = int(os.environ["ABATESLICER_WORDS"])
    lane = harness.Lane(dut, model)
    await lane.start()

    trained = dut.trained_o
    for _ in range(limit):
        await lane.word()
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
    }
    with open(os.environ["ABATESLICER_RESULT"], "w") as file:
        json.dump(result, file)
