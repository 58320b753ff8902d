"""Runs that several benches of one sign-off run need alike, made once.

The lane benches and the blocks bench at a corner simulate the same pulse, tap, threshold and transfer decks
and train rx_ctrl on the same cursor table. Under signoff each bench gets its own folder below the run's
folder; a run whose inputs (deck, setup, stimulus, or table, seed and RTL) hash alike is made by the first
bench that needs it, under a lock, and copied into the folders of the others, with shared.txt naming the folder
where it ran. The store lies inside the run's folder, which signoff empties before every run.
"""

import fcntl
import hashlib
import json
import shutil
from pathlib import Path

SOURCE = "shared.txt"
RESULT = "shared_result.json"


def key_of(*parts):
    """Hash of the texts that decide a run's outputs."""
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def without_comments(text):
    """SPICE text without its comment lines (a first character of *), which change no result."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def once(store, key, folder, produce):
    """produce() fills folder and returns a JSON value; with a store, only the first caller of a key runs it.

    Returns (value, ran): ran is False when folder was filled from the store. A run that raises is not kept,
    so the next caller runs it again and meets the same error.
    """
    folder = Path(folder)
    if store is None:
        return produce(), True
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_dir():
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copytree(kept, folder, dirs_exist_ok=True)
            value = json.loads((kept / RESULT).read_text())
            return value, False
        value = produce()
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        shutil.copytree(folder, partial)
        (partial / RESULT).write_text(json.dumps(value))
        (partial / SOURCE).write_text(f"made in {folder.resolve()}; copied from there into every other bench "
                                      "of this run whose inputs hash alike\n")
        partial.rename(kept)
        return value, True
