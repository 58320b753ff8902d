"""Common-mode settling of the coupling capacitors through rx_term, for the sequencer's first wait."""

import math
import tempfile
from pathlib import Path

from abateslicer import ngspice

COUPLING_F = 200e-9
TRANSMITTER_CM_OHM = 25.0
WORD_S = 12.8e-9
TIME_CONSTANTS = 5
TEMPERATURES = (-40, 125)

DECK = """* rx_term common-mode resistance seen from the pads
.include header.spice
.include rx_term.spice
.temp {temp}
vdd vdd 0 {{vdd}}
xterm pad pad vcm vdd 0 rx_term
itest 0 pad dc 0
.control
set num_threads=1
dc itest 0 1e-5 1e-5
let ohms = (v(pad)[1] - v(pad)[0]) / 1e-5
echo "cm_ohm = $&ohms"
.endc
.end
"""


def common_mode_ohm(corner="ss", folder=None):
    """Largest resistance from both pads, tied together, to the vcm divider over the temperature range.

    The corner sets the rppd sheet resistance (ss carries rppd wcs); both ends of the range are run
    because rppd's resistance moves with temperature.
    """
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(folder or scratch)
        worst = 0.0
        for temp in TEMPERATURES:
            run = base / f"term_{corner}_{temp}"
            run.mkdir(parents=True, exist_ok=True)
            header = "".join(line + "\n" for line in ngspice.header_text(corner).splitlines()
                             if not line.startswith(".temp"))
            (run / "header.spice").write_text(header)
            (run / "rx_term.spice").write_text((ngspice.ROOT / "circuits" / "rx_term.spice").read_text())
            log = ngspice.run(DECK.format(temp=temp), run, "term")
            values = [line.split("=")[1] for line in log.splitlines() if line.startswith("cm_ohm =")]
            if len(values) != 1:
                raise ngspice.SimulationError(f"no cm_ohm in the log of {run}")
            worst = max(worst, float(values[0]))
    return worst


def cm_time_constant_s(corner="ss", folder=None):
    """200 nF of coupling through rx_term and the transmitter's 25 ohm of common-mode source."""
    return COUPLING_F * (common_mode_ohm(corner, folder) + TRANSMITTER_CM_OHM)


def cm_wait_words(corner="ss", folder=None):
    """Words of word_clk in five time constants of the common-mode charge, rounded up."""
    return math.ceil(TIME_CONSTANTS * cm_time_constant_s(corner, folder) / WORD_S)
