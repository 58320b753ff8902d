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
gm/ID and delay tables in `tables/`. The controller rx_ctrl (`rtl/`, SystemVerilog) brings the lane up,
calibrates the slicer offsets and adapts the CTLE code, both DFE taps and the error threshold by sign-sign LMS.
At each corner the lane script simulates the blocks, fits the model to them, trains rx_ctrl on that model in
Icarus, and runs the transistor lane with the codes it trained. `doc/datasheet.rst` has the ports, registers,
bring-up sequence, clocking and bit order; `doc/design_review.rst` the reviews of the plan and of the first
lane; `doc/design_notes.rst` the failures met in design and their fixes.

## Results

Figures from `signoff sim` runs on 2026-12-20 (the bench and corner are named in each row). The sign-off run
in CI reruns each row at the corners its limit names, with mismatch samples at tt only, and gave the same
figures there. "Schematic" is transistor-level ngspice on the schematic netlists with
estimated wiring; no block is drawn yet, so nothing is extracted. "Model" is the project's pulse-response model
fed by block simulations at that corner.

| Row (bench) | Limit | tt | ss | ff | Kind |
|---|---|---|---|---|---|
| prbs_long_tt, prbs_long: bit errors, long channel, 256 bits compared (lane_long) | 0 | 0 | 0 | 0 | schematic |
| prbs_short_tt: bit errors, short channel, 256 bits compared (lane_short) | 0 at tt | 0 | | | schematic |
| eye_long_ss: vertical eye at the slicer input, long channel, mV (lane_long) | at least 60 at ss | 321.6 | 328.1 | 283.7 | schematic, not extracted |
| model_eye_agreement: model against transistors on that eye, % (lane_long) | at most 20 | 3.3 | 3.6 | 1.7 | model and schematic |
| energy: supply energy per bit, clock path included, pJ/bit (lane_long) | at most 25 at tt | 6.91 | 6.07 | 8.08 | schematic |
| ctle_peaking_top: peaking at 625 MHz, top code, dB (ctle) | at least 6 at ss | 8.82 | 9.04 | 8.34 | schematic |
| ctle_peaking_bottom: peaking at 625 MHz, bottom code, dB (ctle) | at most 1 at ss | 0.21 | 0.28 | 0.16 | schematic |
| offset_residual: slicer offset after trim, worst of 20 mismatch samples, mV (slicer) | at most 12 (stretch 6) | 0.81 | 0.56 | 1.19 | schematic |
| trim_range: raw trim range, smaller direction, mV (slicer) | at least 40 | 57.8 | 52.4 | 62.8 | schematic |
| duty_error: duty error at 45% and 55% input, worst of 20 mismatch samples, % (dcc) | at most 2 | 0.23 | 0.27 | 0.18 | schematic |
| duty_error_corners: duty error at 45, 50, 55% input, % (dcc) | at most 2 | 0.017 | 0.028 | 0.015 | schematic |
| dcc_settling: from en at 45% and 55% input, ns (dcc) | at most 40 | 6.7 | 9.4 | 4.9 | schematic |
| margin_long: timing margin at an estimated 1e-12, long channel, UI (blocks) | at least 0.15 | 0.411 | 0.420 | 0.397 | model |
| margin_short: timing margin at an estimated 1e-12, short channel, UI (blocks) | at least 0.15 | 0.465 | 0.465 | 0.465 | model |
| logic_failures, logic_cases, logic_reset_unknowns, flow_* (logic, flow) | | pending | | | rx_ctrl not built |

Rows of the project's own, kept from the design reviews:

| Row (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| word_capture_setup / word_capture_hold: demux outputs against word_clk edges, ps (lane_long) | at least 1000 | 3165 / 3154 | 3157 / 3128 | 3171 / 3173 |
| demux_div2_setup / demux_div2_hold: retimed data against clk_div2, ps (lane_long) | at least 150 | 587 / 675 | 447 / 625 | 657 / 710 |
| summer_headroom: summer output common mode, both taps full, V (blocks) | at least 0.84 | 0.929 | 0.859 | 0.991 |
| tap1_loop_schematic: tap-1 loop, ps (blocks) | at most 650 | 278 | 348 | 230 |

Other figures of the lane_long runs: 720 MOS devices; 1.24, 1.18 and 1.25 CPU s a bit at tt, ss and ff; pad
offset before counting 1.8 to 1.9 mV; retiming latch hold 103, 143 and 77 ps. The short channel's model eye
differs from the transistors' by 15% at tt (462 against 401 mV); no row judges it.

The lane figures come from one run of about 350 simulated bits, 256 of them compared after 50 ns of settling;
so short a run shows no low error rate, and ngspice's devices are silent in transient. The timing margins are
estimates of the model at 1e-12 (Q = 7.03) with 2 ps rms jitter, 1 mV rms noise, a residual offset of 12 mV and
the 2% duty-error limit applied as the full spacing between even and odd samples.

![Eye at the slicer input, long channel, tt](doc/img/eye_long_tt.png)

The eye is the differential slicer input of both halves in the lane_long run at tt, folded on two UI around each
half's sampling instant (written by `make plots` from that run). The dip just after the sampling instant is the
StrongARM's kickback; the DFE taps switch between samples.

## Use

The lane needs `signoff`, the project's sign-off command, on the path. It judges every figure against the
locked limits, and only a last line of SIGNOFF PASS is signed off. It also needs ngspice 45, Icarus Verilog, Yosys with read_slang
and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`); Python packages, cocotb among them, are installed
into `.venv` by make.

Run the lane at tt over the long channel and print its figures:

    make lane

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
| `rtl/` | rx_ctrl in SystemVerilog, one module a file |
| `tb/` | the cocotb regression of rx_ctrl around the model, and its reset test |
| `benches/` | ngspice decks of the lane script and the block benches |
| `abateslicer/` | lane script, model and its word-by-word stepping, rx_ctrl's Icarus runs, measurements, channel generator, plots |
| `channels/` | the two channel models, generated by `python -m abateslicer.channel` |
| `tables/` | gm/ID and delay tables of the kit's devices, generated by `tables/generate.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults in `tests/faults/`, and the logic bench's cursor tables in `tests/cases/` (written by `make cases`) |
| `doc/` | datasheet, design review, design notes, plots |
