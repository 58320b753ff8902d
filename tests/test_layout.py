import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawing():
    spec = importlib.util.spec_from_file_location("dfe_half_layout", ROOT / "layout" / "dfe_half.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw_dfe_half()


def labels(drawing):
    return {label.text: label.origin for label in drawing.cell.labels}


def test_tap1_inputs_and_latch_outputs_face_the_other_half(drawing):
    (_, _), (right, _) = drawing.cell.bounding_box()
    edge = {name: labels(drawing)[name] for name in ("d1p", "d1n", "qp", "qn")}
    assert all(right - x < 0.5 for x, _ in edge.values())
    ys = [y for _, y in edge.values()]
    assert max(ys) - min(ys) < 10


def test_the_crossing_wires_need_not_cross_each_other(drawing):
    # qp to the other half's d1p and qn to its d1n run side by side when both p nets sit below their n nets
    found = labels(drawing)
    assert found["d1p"][1] < found["d1n"][1]
    assert found["qp"][1] < found["qn"][1]
