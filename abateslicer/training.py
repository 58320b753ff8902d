"""Training of rx_ctrl on the word model in Icarus, for the lane script at each corner."""

import argparse
import json
from pathlib import Path

from abateslicer import rtl

# every time-out at its reset value runs out well within this
WORD_LIMIT = 200_000


class TrainingError(rtl.SimulationError):
    pass


def train(table_path, folder, seed=1):
    """Build rx_ctrl in folder and train it once on the model of table_path.

    Returns the codes rx_ctrl drives at the end in the word model's keys (trims signed), words_to_trained
    (rx_ctrl's own count from reset release to trained, or to the fail state), status (0 trained, else the fail
    code), state and the simulator's CPU seconds. Nothing is written outside folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "training.json"
    result_path.unlink(missing_ok=True)
    environment = {
        "ABATESLICER_TABLE": str(Path(table_path).resolve()),
        "ABATESLICER_SEED": str(int(seed)),
        "ABATESLICER_WORDS": str(WORD_LIMIT),
        "ABATESLICER_RESULT": str(result_path),
    }
    results, cpu_s = rtl.simulate(folder, "abateslicer.training_bench", environment)
    outcome = rtl.read_results(results)
    if outcome != {"training": True} or not result_path.is_file():
        raise TrainingError(f"the training run in {folder} did not finish, see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if result["status"] < 0:
        raise TrainingError(f"rx_ctrl neither trained nor failed within {WORD_LIMIT} words ({folder})")
    return {
        "codes": result["codes"],
        "words_to_trained": result["words_to_trained"],
        "status": result["status"],
        "state": result["state"],
        "cpu_s": cpu_s,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="train rx_ctrl on one cursor table")
    parser.add_argument("table")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    result = train(arguments.table, arguments.folder, arguments.seed)
    print(json.dumps(result))


if __name__ == "__main__":
    main()
