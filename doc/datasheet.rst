abateslicer datasheet
=====================

abateslicer is one NRZ receive lane at 1.25 Gb/s in IHP SG13G2 1.2 V CMOS, from the pads to a 16-bit word at
78.125 MHz. The pads are terminated with 50 ohm a side to a bypassed common mode near 0.78 vdd. One
source-degenerated CTLE stage feeds two half-rate current-mode summers, each with two direct DFE taps. Each
half has a data and an error slicer (StrongARM with SR latch, offset trim and threshold DACs) and a 1:4 CMOS
demux per slicer. The 625 MHz half-rate bench clock is corrected for duty cycle on chip by an offset-corrector
buffer closed by a duty detector and an integrating OTA; the corrected clock samples the even half on its
rising edge and the odd half on its falling edge. The logic (rx_ctrl) that calibrates the slicer offsets and
adapts the equalizer is not built yet; the lane runs with codes chosen by the project's model.

Every figure below says whether it comes from the schematic (transistor-level ngspice), an extracted layout
or the model, and which run made it. No layout exists yet, so no figure is extracted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Data rate
     - 1.25 Gb/s NRZ (UI 800 ps)
   * - Supply
     - 1.2 V, 5% either way
   * - Temperature
     - -40 to 125 C
   * - Corners simulated
     - tt (1.20 V, 25 C); ss (1.14 V, 125 C, resistors and capacitors wcs); ff (1.26 V, -40 C, bcs)
   * - Transmitter (bench)
     - 800 mVppd into a matched load, 50 ohm a side, 100 ps edges, 200 fF of pad and ESD
   * - Clock (bench)
     - 625 MHz, 800 mVppd differential around 0.8 V, 50 ohm a side, 100 ps edges, duty 45% to 55%
   * - Reference current (bench)
     - 50 uA into iref
   * - Channels
     - short: 5 cm trace, 3 dB at 625 MHz; long: trace and 1 m of cable, 14 dB at 625 MHz; both with
       100 nF coupling capacitors (the project's own RLGC models, no standard is claimed)

Ports of rx_lane
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - padp, padn
     - in
     - line inputs, AC coupled on the board
   * - ckp, ckn
     - in
     - 625 MHz half-rate clock
   * - iref
     - in
     - 50 uA reference current
   * - cal
     - in
     - high opens the CTLE's series input switches and ties its gates to vcm (offset calibration)
   * - en
     - in
     - high runs the duty-cycle loop; low presets its detector and integrator
   * - rstb
     - in
     - low holds the dividers and word_clk low
   * - ctle3..ctle0
     - in
     - CTLE code, 0 least and 15 most peaking
   * - tap1_5..tap1_0, tap2_4..tap2_0
     - in
     - DFE tap weights, unsigned; a decision of one lowers the summer output by the weight
   * - trde6..0, trdo6..0, tree6..0, treo6..0
     - in
     - offset trim of the even data, odd data, even error and odd error slicers; bit 6 is the sign
       (1 lowers the threshold), bits 5..0 the magnitude
   * - thr4..thr0
     - in
     - threshold of both error slicers (+dlev), unsigned
   * - qde0..3, qdo0..3
     - out
     - data bits of the even and odd halves, four each, q0 the oldest
   * - qee0..3, qeo0..3
     - out
     - error bits of the even and odd halves
   * - word_clk
     - out
     - 78.125 MHz word clock
   * - vdd, vss
     - supply
     - 1.2 V and ground

Codes reach the lane as static CMOS levels.

Clocking and bit order
----------------------

The corrected clock clk samples the even half on its rising edge and clkb the odd half. Each demux4 retimes
its slicer's output through two latches, the first transparent while ck1 is low and the second while clk is
low; the even demux blocks take ck1 = clk, the odd ones ck1 = clkb, so both halves' retimed data change after
clk falls. clk_div2 toggles on rising clk, clk_div4 on falling clk_div2 and word_clk on falling clk_div4, so
each stage samples its input midway between transitions, and the demux outputs change midway between word_clk
edges.

The logic captures the eight data outputs on both edges of word_clk. Within one capture the bits arrive in
this order, oldest first:

.. list-table::
   :header-rows: 1

   * - Bit of the capture
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Demux output
     - qdo0
     - qde0
     - qdo1
     - qde1
     - qdo2
     - qde2
     - qdo3
     - qde3

A 16-bit word is two consecutive captures, the earlier one in bits 0 to 7 and the later one in bits 8 to 15;
word bit 0 is the first bit received. The error bits follow the same order with qeo and qee. The lane bench
compares the received bits in this order with the bits sent, searching only the latency.

Performance
-----------

The sign-off figures of every row are in the README's results table. The lane runs below are the
``signoff sim`` runs of lane_long and lane_short at tt on 2026-12-20, on the schematic. The codes are the
model's own choice from the block simulations of the same run, because rx_ctrl does not train them yet.

.. list-table::
   :header-rows: 1

   * - At tt
     - Long channel
     - Short channel
   * - CTLE code
     - 15
     - 0
   * - tap1 and tap2 codes
     - 6 and 1
     - 15 and 5
   * - thr code (threshold wanted, mV)
     - 31 (186, beyond the DAC's 159)
     - 31 (244, beyond the DAC's 159)
   * - Eye centre after the start of a bit, ps
     - 6295
     - 929
   * - Bit errors in 256 compared bits
     - 0
     - 0
   * - Eye at the slicer input, mV (schematic)
     - 321.6
     - 400.9
   * - Same eye from the model, mV
     - 311.1
     - 462.0
   * - Worst-case (peak-distortion) eye of the model, mV
     - 245.0
     - 449.6
   * - Timing margin at an estimated 1e-12, UI (model)
     - 0.411
     - 0.465
   * - Supply energy, pJ/bit (schematic)
     - 6.91
     - 6.96

The timing margins are estimates of the model: peak-distortion analysis of the pulse responses at the chosen
codes, with Q = 7.03 for 1e-12, 2 ps rms jitter, 1 mV rms noise, the residual-offset limit of 12 mV (the slicer
bench measures at most 1.2 mV, so this is conservative) and the 2% duty-error limit applied as the full spacing
between even and odd samples.

Supply
------

The lane draws 8.6 mW at tt with the clock path (6.91 pJ/bit, lane_long at tt). The split below comes from
each block's development runs at tt, not from the lane run, and is a guide only; each block's figure holds the
50 uA that the bias cell sources into it.

.. list-table::
   :header-rows: 1

   * - Block
     - mW at tt
   * - ctle
     - 3.3
   * - two summers
     - 2.6
   * - four slicers with their DACs
     - 1.0
   * - dcc and clock drivers
     - 1.2
   * - four demux4 and clkdiv
     - 0.15
   * - rx_term's vcm divider and the bias reference
     - 0.5

Simulation cost
---------------

rx_lane holds 720 MOS devices. The lane_long run at tt cost 1.24 CPU s a bit at a 20 ps maximum step (1.18 at
ss and 1.25 at ff), against a budget of 2. CPU time moves with the load on the machine: in the two CI runs of the final
design on 2026-12-20, with runs side by side on eight cores, lane_long at tt cost 0.99 and 1.04 CPU s a bit.
