"""Plots for the datasheet, from the run folders of the lane script.

    python -m abateslicer.plots eye RUN_FOLDER CHANNEL OUT.png
    python -m abateslicer.plots margin RUN_FOLDER CHANNEL OUT.png
    python -m abateslicer.plots training RUN_FOLDER CHANNEL OUT.png
    python -m abateslicer.plots layout GDS OUT.png
"""

import io
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from abateslicer import harness, lane, model, ngspice, wordmodel

UI = model.UI


def save(figure, path, what):
    """A small PNG: rendered, then reduced to a 64-colour palette, with its generator in the metadata."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80)
    plt.close(figure)
    save_image(Image.open(buffer), path, what)


def save_image(image, path, what):
    image = image.convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "abateslicer.plots")
    info.add_text("Description", what)
    image.save(path, optimize=True, pnginfo=info)


def eye(folder, channel, out):
    """Differential slicer input of both halves, folded on two UI around each half's sampling instant."""
    folder = Path(folder) / f"lane_{channel}"
    table = ngspice.read_table(folder / "lane.txt", ["time", "even", "odd"])
    figures = json.loads((folder / "figures.json").read_text())
    corner = (folder.parent / "header.spice").read_text().split()[1]
    t = table["time"]
    start = lane.TX_START + lane.SETTLING
    figure, axes = plt.subplots(figsize=(6, 4))
    for half, colour in (("even", "tab:blue"), ("odd", "tab:orange")):
        phase = figures[f"sample_phase_{half}_ps"] * 1e-12
        offset = 0 if half == "even" else UI
        folded = ((t - lane.TX_START - phase - offset + UI) % (2 * UI)) - UI
        keep = t > start
        order = np.argsort(t[keep])
        segments = np.split(np.column_stack((1e12 * folded[keep][order], 1e3 * table[half][keep][order])),
                            np.where(np.diff(folded[keep][order]) < 0)[0] + 1)
        for segment in segments:
            axes.plot(segment[:, 0], segment[:, 1], color=colour, linewidth=0.3, alpha=0.5)
        axes.plot([], [], color=colour, label=f"{half} half")
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"{channel} channel, {corner}: eye {figures['eye_mv']:.0f} mV, {figures['errors']:.0f} errors "
                   f"in {figures['bits']:.0f} bits", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out, f"lane_{channel} at {corner}, slicer input eye")


def margin(folder, channel, out):
    """Peak-distortion half-opening against phase with the trained codes held, and the 1e-12 threshold."""
    folder = Path(folder)
    table = wordmodel.read_table(folder / f"model_{channel}.json")
    figures = json.loads((folder / f"lane_{channel}" / "figures.json").read_text())
    codes = {name: int(figures[f"{name}_code_{channel}"]) for name in ("ctle", "tap1", "tap2")}
    pulse = table.pulse(codes["ctle"])
    taps = wordmodel.tap_weights(table, codes)
    opening = wordmodel.trained_opening(table, codes)
    phases = np.arange(opening.phase - UI, opening.phase + UI, model.PHASE_STEP)
    half = [model.worst_eye(pulse, phase, taps) / 2 for phase in phases]
    threshold = wordmodel.OFFSET_BUDGET_V + model.Q_1E12 * model.NOISE_RMS
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot((phases - opening.phase) / UI, 1e3 * np.array(half), color="k", label="worst-case half opening")
    axes.axhline(1e3 * threshold, color="tab:red", linestyle="--", label="offset + Q x noise")
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("phase from the sampling instant (UI)")
    axes.set_ylabel("vertical half opening (mV)")
    axes.set_title(f"{channel} channel at {table.corner}, trained codes: ctle {codes['ctle']}, "
                   f"taps {codes['tap1']} and {codes['tap2']}; margin {opening.margin_ui:.3f} UI", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out, f"model of the {channel} channel, margin scan with the trained codes held")


def training(folder, channel, out):
    """Codes that rx_ctrl drives against words from reset release, on the model, from calibration on."""
    result = json.loads((Path(folder) / f"train_{channel}" / "training.json").read_text())
    keys = result["trace_keys"]
    trace = np.array(result["trace"], dtype=float)
    columns = dict(zip(keys, trace.T))
    states = harness.STATES
    calibrating = np.flatnonzero(columns["state"] == states.index("cal_first"))
    start = columns["words"][calibrating[0]] if calibrating.size else columns["words"][0]
    end = result["words_to_trained"]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.set_ylim(-1, 36)
    for key, colour in (("ctle", "tab:blue"), ("tap1", "tab:orange"), ("tap2", "tab:green"), ("thr", "tab:red")):
        axes.step(np.append(columns["words"], end), np.append(columns[key], columns[key][-1]), where="post",
                  color=colour, label=key)
    changes = [index for index in np.flatnonzero(np.diff(columns["state"])) + 1 if columns["words"][index] >= start]
    for count, index in enumerate(changes):
        axes.axvline(columns["words"][index], color="0.6", linewidth=0.6)
        axes.text(columns["words"][index], 0.98 if count % 2 else 0.45, f" {states[int(columns['state'][index])]}",
                  rotation=90, fontsize=7, va="top", transform=axes.get_xaxis_transform(), color="0.4")
    axes.set_xlim(start - 0.02 * (end - start), end + 0.02 * (end - start))
    axes.set_xlabel("words from reset release")
    axes.set_ylabel("code")
    axes.set_title(f"{channel} channel, RTL on the model: trained after {end} words", fontsize=10)
    axes.legend(fontsize=8, loc="upper right", ncol=4)
    axes.grid(alpha=0.3)
    save(figure, out, f"training of rx_ctrl in Icarus on the {channel} channel's model, codes against words")


def layout(gds, out):
    """The drawn block from its GDS, in the kit's layer colours, drawing and wiring layers only."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0),
             (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (14, 0)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    cell = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(cell.enlarged(0.03 * cell.width(), 0.03 * cell.height()))
    height = 900
    width = max(300, int(height * cell.width() / cell.height()))
    data = view.get_pixels(width, height).to_png_data()
    save_image(Image.open(io.BytesIO(data)), out,
               f"layout of {Path(gds).stem}, {cell.width():.1f} x {cell.height():.1f} um, rendered from {gds}")


if __name__ == "__main__":
    if sys.argv[1] == "eye":
        eye(sys.argv[2], sys.argv[3], sys.argv[4])
    elif sys.argv[1] == "margin":
        margin(sys.argv[2], sys.argv[3], sys.argv[4])
    elif sys.argv[1] == "training":
        training(sys.argv[2], sys.argv[3], sys.argv[4])
    elif sys.argv[1] == "layout":
        layout(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(f"unknown plot {sys.argv[1]}")
