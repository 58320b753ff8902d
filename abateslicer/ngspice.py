"""Running ngspice on the kit, inside signoff's bench folders or on its own."""

import os
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "abateslicer.limits.toml"
KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"no kit at {kit}")
    return kit


def header_text(name):
    """Model libraries, temperature and supply of one corner, for runs outside signoff."""
    corner = corners()[name]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "".join(f"osdi '{osdi / name}'\n" for name in names)


REFERENCE = re.compile(rb"Reference value :\s*([-+0-9.eE]+)[\r\n]")


def run(deck, folder, name="run", timeout_s=None, progress=None, progress_every_s=60.0):
    """Write deck into folder and run ngspice on it in batch mode, one thread.

    Returns the log. Raises SimulationError when ngspice fails or reports an error.
    """
    return run_timed(deck, folder, name, timeout_s, progress, progress_every_s)[0]


def run_timed(deck, folder, name="run", timeout_s=None, progress=None, progress_every_s=60.0):
    """run(), returning the log and the CPU seconds of this ngspice process alone.

    progress(t) is called with the simulated time of the analysis, from the reference values that ngspice
    prints as it goes, at most once every progress_every_s seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    outputs = {"stdout": [], "stderr": []}
    reported = [time.monotonic()]

    def drain(stream, chunks):
        tail = b""
        while data := stream.read1(65536):
            chunks.append(data)
            if progress is None:
                continue
            tail = (tail + data)[-256:]
            if time.monotonic() - reported[0] >= progress_every_s:
                found = REFERENCE.findall(tail)
                if found:
                    reported[0] = time.monotonic()
                    progress(float(found[-1]))

    readers = [threading.Thread(target=drain, args=(getattr(process, key), chunks), daemon=True)
               for key, chunks in outputs.items()]
    for reader in readers:
        reader.start()
    killed = []

    def kill():
        killed.append(True)
        process.kill()

    timer = threading.Timer(timeout_s, kill) if timeout_s else None
    if timer:
        timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    for reader in readers:
        reader.join()
    process.stdout.close()
    process.stderr.close()
    log = "".join(b"".join(outputs[key]).decode(errors="replace") for key in ("stdout", "stderr"))
    log = log.replace("\r\n", "\n").replace("\r", "\n")
    (folder / f"{name}.log").write_text(log)
    if killed:
        raise SimulationError(f"{path} ran past {timeout_s} s")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
              or "could not find" in line.lower() or "timestep too small" in line.lower()]
    if process.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {process.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return log, usage.ru_utime + usage.ru_stime


STATISTICS = {"points": "Transient timepoints", "iterations": "Transient iterations",
              "equations": "Circuit Equations"}


def statistics(log):
    """Time points, Newton iterations and circuit equations of a transient, from the log of `rusage`."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise SimulationError(f"the log gives {len(values)} lines of '{label}', not one")
        found[key] = int(values[0])
    return found


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise SimulationError(f"{path}: the first line is no header of distinct names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: {len(names)} names and rows of another width, or values not finite")
    table = dict(zip(names, data.T))
    missing = [column for column in (columns or []) if column not in table]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return table
