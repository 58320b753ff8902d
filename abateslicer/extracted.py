"""Extracted netlists: parallel fingers merged, and the wiring capacitance of nets.

    python -m abateslicer.extracted merge EXTRACTED OUT
    python -m abateslicer.extracted wiring EXTRACTED NET [NET ...]

Magic writes every finger of a MOS as a device of its own, which made the tap-1 bench seven times slower than
the schematic. merge joins fingers that sit between the same two nets with the same gate, bulk, model, width
and length (after turning a finger whose drain is the other's source) into one device with m set to their
number. Edge fingers have larger diffusions than inner ones, so the joined device takes the mean of each
diffusion area and perimeter: the junctions are linear in both, and m devices at the mean hold the same
totals as the fingers. Joining them into one wide device with ng fingers was tried first: the kit's model then
gave the summer's tail 21% less drain capacitance than the same fingers apart. Every capacitor and every other
line is kept.

wiring prints, for each net, every extracted capacitor on it, to ground and to other nets, in fF as the
figure `NET_wiring_ff`. Device junction and gate capacitance stay in the models.
"""

import re
import sys
from pathlib import Path

from abateslicer import netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(word):
    """A SPICE number: 9.77e-18, 1.2f, 3p."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", word.lower())
    if not found:
        raise netlist.NetlistError(f"not a number: {word}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def capacitors(text):
    """Extracted capacitors as (node, node, farads): element lines starting with C, continuations joined."""
    found = []
    for line in netlist.logical_lines(text):
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            found.append((fields[1], fields[2], value(fields[3])))
    return found


DIFFUSIONS = ("ad", "as", "pd", "ps")


def merge(text):
    """The netlist with parallel MOS fingers joined into one device with m fingers and mean diffusions."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    out, groups, drains = [], {}, {}
    for line in joined:
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM" or len(fields) < 6 or not fields[5].startswith("sg13_"):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        count = int(params.pop("m", "1"))
        ends = frozenset((drain, source))
        first = drains.setdefault((model, gate, bulk, ends), drain)
        if drain != first:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        diffusion = {key: value(params.pop(key, "0")) for key in DIFFUSIONS}
        key = (model, gate, bulk, ends, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"line": [name, drain, gate, source, bulk, model], "params": params, "m": 0,
                           "sums": dict.fromkeys(DIFFUSIONS, 0.0)}
            out.append(key)
        groups[key]["m"] += count
        for quantity in DIFFUSIONS:
            groups[key]["sums"][quantity] += count * diffusion[quantity]
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        means = [f"{quantity}={group['sums'][quantity] / group['m']:.6g}" for quantity in DIFFUSIONS]
        params = [f"{key}={word}" for key, word in group["params"].items()]
        lines.append(" ".join(group["line"] + means + params + [f"m={group['m']}"]))
    return "\n".join(lines) + "\n"


def wiring_ff(text, net):
    total = sum(farads for a, b, farads in capacitors(text) if net in (a, b))
    return 1e15 * total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] not in ("merge", "wiring"):
        raise SystemExit(__doc__)
    text = Path(argv[1]).read_text()
    if not capacitors(text):
        raise SystemExit(f"{argv[1]}: no extracted capacitors")
    if argv[0] == "merge":
        Path(argv[2]).write_text(merge(text))
        return
    for net in argv[2:]:
        print(f"{net}_wiring_ff = {wiring_ff(text, net):.3f}")


if __name__ == "__main__":
    main()
