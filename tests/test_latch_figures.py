import numpy as np

from abateslicer import latch_figures

VDD = 1.2
NODES = latch_figures.latch_nodes(["xdmde"], ["qde0"], "xdiv")


def write(folder, levels, names=None):
    """Every node at vdd, each node in levels held at its level from 20 to 21 ns."""
    t = np.linspace(0.0, 30e-9, 3001)
    held = (t >= 20e-9) & (t <= 21e-9)
    names = names or ["time", "vdd", *NODES]
    columns = [t, np.full(t.size, VDD)]
    columns += [np.where(held, levels.get(node, VDD), VDD) for node in NODES]
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    (folder / latch_figures.WAVEFORMS).write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = latch_figures.main(["--dir", str(folder), "--blocks", "xdmde", "--outputs", "qde0"])
    printed = capsys.readouterr().out.splitlines()
    return code, printed


def test_latch_nodes_name_every_block_output_and_divider_node():
    assert len(NODES) == 13 + 1 + 6
    assert NODES[3] == "xdmde.x" and "qde0" in NODES and NODES[-1] == "xdiv.s8"


def test_prints_the_worst_node_in_millivolts(tmp_path, capsys):
    write(tmp_path, {"xdmde.x": VDD + 0.07, "xdiv.s4": -0.04, "qde0": VDD - 0.3})
    code, printed = run(tmp_path, capsys)
    assert code == 0
    assert printed == ["latch_excursion_mv = 70.00", "latch_excursion_node: xdmde.x"]


def test_a_level_below_ground_counts(tmp_path, capsys):
    write(tmp_path, {"xdmde.r": -0.09, "xdmde.x": VDD + 0.03})
    code, printed = run(tmp_path, capsys)
    assert code == 0 and printed[0] == "latch_excursion_mv = 90.00"


def test_missing_node_fails(tmp_path, capsys):
    write(tmp_path, {}, names=["time", "vdd", *NODES[:-1], "xdiv.spare"])
    code, printed = run(tmp_path, capsys)
    assert code == 1 and printed == []


def test_missing_file_fails(tmp_path, capsys):
    code, printed = run(tmp_path, capsys)
    assert code == 1 and printed == []
