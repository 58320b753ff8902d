# abateslicer

abateslicer is a 1.25 Gb/s NRZ receive lane in IHP SG13G2 1.2 V CMOS for links between accelerators on a board
or over a short cable. It takes the line from the pads to a 16-bit word at 78.125 MHz: on-chip termination, one
CTLE stage, a half-rate summer with two direct DFE taps, StrongARM slicers with offset trim, a duty-cycle
corrected clock and a CMOS demux. One build works over a short channel (3 dB at 625 MHz) and a long one
(14 dB). The duty-cycle correction sets it apart: half-rate sampling uses both clock edges, so the clock buffer
is an offset-corrector stage closed by a duty detector and an integrating OTA.

```
 padp/padn ─ rx_term ─ ctle ─┬─ summer(even) ─┬─ slicer data_e ─ demux4 ─┐
   (ESD, 2x50R to vcm)       │   taps 1,2 ▲   └─ slicer err_e  ─ demux4 ─┤   8+8 bits
                             └─ summer(odd) ──┬─ slicer data_o ─ demux4 ─┼── @156.25 MHz ── rx_ctrl ── word[15:0]
                                  taps 1,2 ▲   └─ slicer err_o  ─ demux4 ─┘   sequencer, offset calibration,
                                                                                SS-LMS, PRBS7, registers
 ckp/ckn ─ dcc (offset corrector, duty detector) ─ clk/clkb ─ clkdiv ─ word_clk
 iref ─ bias ─ tail currents of every block
```

Every block of the data path is a hand-written transistor-level SPICE subcircuit in `circuits/`, sized from the
gm/ID and delay tables in `tables/`. The tap-1 path of each half (dfe_half: a summer and its data slicer) is also
drawn, by the gdstk script `layout/dfe_half.py`, and the lane simulates its extraction. The controller rx_ctrl (`rtl/`, SystemVerilog) brings the lane up,
calibrates the slicer offsets and adapts the CTLE code, both DFE taps and the error threshold by sign-sign LMS.
At each corner the lane script simulates the blocks, fits the model to them, trains rx_ctrl on that model in
Icarus, and runs the transistor lane with the codes it trained. `doc/datasheet.rst` has the ports, registers,
bring-up sequence, clocking and bit order; `doc/design_review.rst` the reviews of the plan and of the first
lane; `doc/design_notes.rst` the failures met in design and their fixes.

## Results

Every figure below comes from the last sign-off run of `.ci/run` on a clean clone on 2026-12-21 (`signoff run
signoff/abateslicer.toml` and `signoff run signoff/dfe_half.toml`, the CI run of this design), at the corners
that each row's limit names. The ss and ff runs are nominal; mismatch rows run 20 fixed-seed samples at tt
only. "Schematic" is transistor-level ngspice on the schematic netlists with estimated wiring. One block,
dfe_half (a summer and its data slicer), is drawn: "dfe_half extracted" marks runs in which both halves are its
extraction (capacitance only) and every other block is its schematic, which each run folder's `netlists.txt`
records. signoff's own table calls these rows "met on the schematic", because most of their cells are. "Model"
is the project's pulse-response model fitted to the block simulations of the same corner, whose pulse decks
also place the extracted dfe_half, at the codes that rx_ctrl trained on it in Icarus. A dash marks a corner
that the sign-off run does not simulate for that row. The runs ended with the lines below, every failing item
being on `signoff/pending` (the flow rows, whose script is not built yet); the planted faults all failed their
rows.

    SIGNOFF OPEN abateslicer (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS dfe_half: 6 passed; not applicable: lef, rebuilt, goals

| Row (bench) | Limit | tt | ss | ff | Kind |
|---|---|---|---|---|---|
| prbs_long_tt, prbs_long: bit errors, long channel, 256 bits compared (lane_long) | 0 | 0 | 0 | 0 | dfe_half extracted |
| prbs_short_tt: bit errors, short channel, 256 bits compared (lane_short) | 0 at tt | 0 | - | - | dfe_half extracted |
| eye_long_ss: vertical eye at the slicer input, long channel, mV (lane_long) | at least 60 at ss | 293.5 | 271.6 | 264.2 | dfe_half extracted |
| model_eye_agreement: model against transistors on that eye, % (lane_long) | at most 20 | 2.8 | 4.5 | 0.7 | model and dfe_half extracted |
| energy: supply energy per bit, clock path included, pJ/bit (lane_long) | at most 25 at tt | 6.87 | 6.08 | 8.10 | dfe_half extracted |
| ctle_peaking_top: peaking at 625 MHz, top code, dB (ctle) | at least 6 at ss | - | 9.04 | - | schematic |
| ctle_peaking_bottom: peaking at 625 MHz, bottom code, dB (ctle) | at most 1 at ss | - | 0.28 | - | schematic |
| offset_residual: slicer offset after trim, mV (slicer) | at most 12 (stretch 6) | 0.69, worst of 20 samples | - | - | schematic |
| trim_range: raw trim range, smaller direction, mV (slicer) | at least 40 | 54.1 | 49.6 | 60.5 | schematic |
| duty_error: duty error at 45% and 55% input, % (dcc) | at most 2 | 0.23, worst of 20 samples | - | - | schematic |
| duty_error_corners: duty error at 45, 50, 55% input, % (dcc) | at most 2 | 0.017 | 0.028 | 0.015 | schematic |
| dcc_settling: from en at 45% and 55% input, ns (dcc) | at most 40 | 6.7 | 9.4 | 4.9 | schematic |
| margin_long: timing margin at an estimated 1e-12, long channel, UI (blocks) | at least 0.15 | 0.281 | 0.250 | 0.275 | model |
| margin_short: timing margin at an estimated 1e-12, short channel, UI (blocks) | at least 0.15 | 0.424 | 0.426 | 0.423 | model |
| logic_failures: failed cases of the logic bench (logic) | 0 | 0 | - | - | RTL on the model |
| logic_cases: cases run (logic) | at least 6 | 6 | - | - | RTL on the model |
| logic_reset_unknowns: outputs unknown after reset (logic) | 0 | 0 | - | - | RTL |
| flow_setup_slack, flow_hold_slack, flow_route_violations (flow) | | pending | | | no flow script yet |
| tap1_loop: tap-1 loop on two drawn halves, ps (tap1, signoff/dfe_half.toml) | at most 650 | 343 | 438 | 278 | dfe_half extracted |
| drc, lvs, pex of dfe_half (signoff/dfe_half.toml) | no error, a match | 0 errors, 93 devices and 31 ports match, 665.8 fF of wiring | | | layout |

Rows of the project's own, kept from the design reviews:

| Row (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| word_capture_setup / word_capture_hold: demux outputs against word_clk edges, ps (lane_long) | at least 1000 | 3164 / 3157 | 3155 / 3130 | 3172 / 3172 |
| demux_div2_setup / demux_div2_hold: retimed data against clk_div2, ps (lane_long) | at least 150 | 588 / 674 | 447 / 625 | 658 / 709 |
| summer_headroom: summer output common mode, both taps full, V (blocks) | at least 0.84 | 0.929 | 0.859 | 0.989 |
| summer_tail_saturation, summer_pair_saturation, summer_dac_saturation: vds - vdsat, mV (blocks) | at least 0 | 223 / 187 / 118 | 111 / 171 / 38 | 312 / 180 / 214 |
| thr_headroom: threshold at thr code 31 over the largest pulse peak (blocks) | at least 1.2 | 1.35 | 1.26 | 1.46 |

The drawn dfe_half is 37.00 x 87.70 um (3244.9 um2). On the schematic, with the same bench and crossing wires,
the tap-1 loop is 280, 356 and 227 ps at tt, ss and ff (`signoff sim ... --schematic`, outside CI); the
extracted block, with 22.6 and 22.9 fF of wiring on the summer outputs and 9.5 fF on the tap-1 tail, is about
a quarter slower. The datasheet has the layout, its plot and the capacitance of the tap-1 nets.

Training on the model at each corner (blocks bench of the same run; the lane benches train the same way and
got the same codes):

| Corner | Long channel: words to trained, CTLE, tap 1, tap 2, thr | Short channel: words to trained, CTLE, tap 1, tap 2, thr |
|---|---|---|
| tt | 69,671; 12, 7, 6, 14 | 66,087; 0, 15, 5, 17 |
| ss | 68,135; 9, 9, 8, 13 | 66,087; 1, 10, 4, 21 |
| ff | 69,671; 12, 9, 8, 11 | 66,087; 0, 16, 4, 15 |

Every training ended trained (status 0). The lane runs nominal transistors, so the trims only take out the
slicers' small built-in offsets: every trim came out at 0 except the even data slicer's at ss (2 on both
channels) and the even error slicer's at ss on the long channel (2). 57,472 of the words are the common-mode
wait.

Other figures of the lane runs: 800 MOS devices; 2.28, 2.20 and 2.30 CPU s a bit for lane_long at tt, ss and
ff (1.98 for lane_short at tt), with the CI run's benches side by side on eight cores; pad offset before
counting 1.8 to 1.9 mV; retiming latch hold 122, 173 and 90 ps. The short channel's model eye is 17% above
the transistors' at tt (469 against 401 mV), against 3% before the layout, when that channel trained to CTLE
code 3; no row judges it, and it is on `signoff/pending`.

The lane figures come from one run of about 350 simulated bits, 256 of them compared after 50 ns of settling;
so short a run shows no low error rate, and ngspice's devices are silent in transient. The timing margins are
estimates of the model at 1e-12 (Q = 7.03) with 2 ps rms jitter, 1 mV rms noise, a residual offset of 12 mV (the
limit, above the 0.69 mV that the slicer bench measures) and the 2% duty-error limit applied as the full
spacing between even and odd samples, with every trained code held while only the phase moves.

![Eye at the slicer input, long channel, tt](doc/img/eye_long_tt.png)

The eye is the differential slicer input of both halves in the lane_long run at tt of that sign-off run, folded
on two UI around each half's sampling instant (written by `python -m abateslicer.plots`, as `make plots` does,
from that run's folder). The dip just after the sampling instant is the
StrongARM's kickback; the DFE taps switch between samples.

## Use

The lane needs `signoff`, the project's sign-off command, on the path. It judges every figure against the
locked limits, and only a last line of SIGNOFF PASS is signed off. It also needs ngspice 45, Icarus Verilog,
Yosys with read_slang, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
Python packages, cocotb, gdstk and the klayout module among them, are installed into `.venv` by make.

Run the lane at tt over the long channel and print its figures:

    make lane

Draw dfe_half, check and extract it, and run its tap-1 bench on two extracted halves at tt (the GDS and the
extraction go to `build/`):

    make tap1

Run the cocotb regression of rx_ctrl around the model, and its reset test (Icarus Verilog 13 and cocotb):

    make logic

Run the tests as CI does (unit tests, then `signoff run` on each configuration in `signoff/`, whole):

    make test

`.ci/run` installs what the tests use and calls `make test`. Items not met yet are listed with their reasons in
`signoff/pending`, which `make test` prints.

## Word bit order

The logic captures the eight data outputs of the demux on both edges of word_clk; a capture holds these bits,
oldest first, and a word is two consecutive captures with the earlier one in bits 0 to 7:

| Bit of the capture | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Demux output | qdo0 | qde0 | qdo1 | qde1 | qdo2 | qde2 | qdo3 | qde3 |

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the levels above (dfe_half, rx_lane) |
| `layout/` | the gdstk script of the drawn dfe_half, which writes `build/gds/dfe_half.gds` (`make gds`) |
| `rtl/` | rx_ctrl in SystemVerilog, one module a file |
| `tb/` | the cocotb regression of rx_ctrl around the model, and its reset test |
| `benches/` | ngspice decks of the lane script and the block benches |
| `abateslicer/` | lane script, model and its word-by-word stepping, rx_ctrl's Icarus runs, measurements, channel generator, extracted-netlist tools, plots |
| `channels/` | the two channel models, generated by `python -m abateslicer.channel` |
| `tables/` | gm/ID and delay tables of the kit's devices, generated by `tables/generate.py` |
| `signoff/` | the sign-off configurations (the lane, and the drawn dfe_half), the locked limits and the pending list |
| `tests/` | unit tests, planted faults in `tests/faults/`, and the logic bench's cursor tables in `tests/cases/` (written by `make cases`) |
| `doc/` | datasheet, design review, design notes, plots |
