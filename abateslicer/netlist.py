"""Device counts of a SPICE hierarchy."""

import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s;|^;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Instance lines of each subcircuit, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append([word for word in words if "=" not in word][-1])
    return found


def mos_count(text, top):
    """MOS devices in top, counting each instance of a subcircuit once per use."""
    circuits = subcircuits(text)

    def count(name, depth):
        if depth > 20:
            raise NetlistError(f"{name} nests too deep")
        if name not in circuits:
            raise NetlistError(f"no subcircuit {name}")
        total = 0
        for model in circuits[name]:
            if model in MOS:
                total += 1
            elif model in circuits:
                total += count(model, depth + 1)
        return total

    return count(top.lower(), 0)
