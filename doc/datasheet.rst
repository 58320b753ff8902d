abateslicer datasheet
=====================

abateslicer is one NRZ receive lane at 1.25 Gb/s in IHP SG13G2 1.2 V CMOS, from the pads to a 16-bit word at
78.125 MHz. The pads are terminated with 50 ohm a side to a bypassed common mode near 0.78 vdd. One
source-degenerated CTLE stage feeds two half-rate current-mode summers, each with two direct DFE taps. Each
half has a data and an error slicer (StrongARM with SR latch, offset trim and threshold DACs) and a 1:4 CMOS
demux per slicer. The 625 MHz half-rate bench clock is corrected for duty cycle on chip by an offset-corrector
buffer closed by a duty detector and an integrating OTA; the corrected clock samples the even half on its
rising edge and the odd half on its falling edge. The logic (rx_ctrl) brings the lane up, calibrates the slicer
offsets and adapts the CTLE code, both taps and the error threshold by sign-sign LMS; every lane run below uses
the codes that rx_ctrl trained in Icarus on the model fitted at the same corner.

Every figure below says whether it comes from the schematic (transistor-level ngspice), an extracted layout
or the model, and which run made it. One block, dfe_half (a summer with its data slicer), is drawn; every
lane run and the pulse responses that the model is fitted to simulate its extraction (capacitance only), with
every other block on its schematic, and such figures are marked "dfe_half extracted". The ss and ff figures
come from nominal runs (no mismatch); mismatch runs of 20 samples are made at tt only.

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
     - threshold of both error slicers (+dlev), unsigned, 13 to 16 mV a code up to code 24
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

Logic (rx_ctrl)
---------------

rx_ctrl is synthesisable SystemVerilog in ``rtl/``, one module a file, clocked by word_clk alone. It captures
the demux outputs, brings the lane up, calibrates the slicer offsets, adapts the CTLE code, both taps and the
error slicers' threshold, and checks PRBS7. Codes leave it as registered static levels for the lane's code
ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - word_clk_i
     - in
     - 78.125 MHz word clock from clkdiv
   * - rst_ni
     - in
     - reset, asserted asynchronously while low, released through two flops on word_clk
   * - qde_i[3:0], qdo_i[3:0]
     - in
     - data bits of the even and odd demux4, q0 the oldest
   * - qee_i[3:0], qeo_i[3:0]
     - in
     - error bits of the even and odd demux4
   * - addr_i[4:0], wdata_i[15:0], we_i
     - in
     - register port; a write takes effect at the rising edge
   * - rdata_o[15:0]
     - out
     - the register at the address of the previous rising edge
   * - data_o[15:0]
     - out
     - received word, bit 0 first received
   * - prbs_o[15:0]
     - out
     - PRBS7 generator word, bit 0 first
   * - cal_o
     - out
     - to the lane's cal: asserted in the calibration states
   * - dcc_en_o
     - out
     - to the lane's en: asserted from the dcc wait on
   * - trained_o
     - out
     - asserted in the trained state
   * - ctle_o[3:0], tap1_o[5:0], tap2_o[4:0], thr_o[4:0]
     - out
     - codes of the CTLE, both taps and both error slicers' threshold
   * - trim_de_o[6:0], trim_do_o[6:0], trim_ee_o[6:0], trim_eo_o[6:0]
     - out
     - slicer trims in sign and magnitude (bit 6 set for a negative trim, which lowers the threshold)

Bring-up sequence
~~~~~~~~~~~~~~~~~

After reset release (or a restart through CONTROL) the sequencer runs these states in turn. The two waits end
when their count runs out; each calibration and adaptation state ends in the fail state if its time-out runs out
first. Trained and fail are final until restart.

.. list-table::
   :header-rows: 1

   * - State (STATUS[3:0])
     - Lane controls
     - Leaves when
   * - 0 reset
     - cal and dcc_en low
     - CONTROL.run is set (its reset value)
   * - 1 cm_wait
     - cal and dcc_en low
     - CM_WAIT x 64 words have passed
   * - 2 dcc_wait
     - dcc_en high
     - DCC_WAIT words have passed
   * - 3 cal_first
     - cal high, tap1, tap2 and thr at 0, CTLE at its reset code 0
     - all four slicers are trimmed; saturation or CAL_TIMEOUT words go to fail
   * - 4 adapt_first
     - SS-LMS on every code
     - ADAPT_MIN words have passed and the CTLE code has held for two windows; ADAPT_TIMEOUT words go to fail
   * - 5 cal_second
     - as cal_first, at the trained CTLE code
     - as cal_first
   * - 6 adapt_second
     - SS-LMS on taps and thr, CTLE code held
     - as adapt_first
   * - 7 trained
     - trained_o high
     - restart
   * - 8 fail
     - dcc_en high, codes held
     - restart

The common-mode wait covers the charge of the board's two 100 nF coupling capacitors through the termination.
Its reset value, 898 x 64 = 57,472 words (735 us), is five time constants of 200 nF through rx_term's
common-mode resistance at ss (rppd wcs, 710 ohm at the worse end of -40 and 125 C, from an ngspice operating
point of circuits/rx_term.spice) and the transmitter's 25 ohm; ``abateslicer.term.cm_wait_words()`` computes it
and a unit test holds the reset value to it.

Offset calibration trims one slicer at a time: it counts that slicer's ones over CAL_WINDOW words (8 samples a
word), steps the trim by one toward a 50% ones count and stops where the sign of the count less half flips.
Reaching +63 or -63 with the count still on the same side is saturation. The slicers' bits in STATUS[11:8]
name the saturated ones, the fail code is 3, and trained is never asserted. After every code change 4 words
pass before counting resumes.

Adaptation is sign-sign LMS on the data-filtered error: only bits whose data decision is 1 count, and the
error bit tells whether the sample was above dlev (the thr code). Tap 1, tap 2 and thr follow their sign
products through accumulators of TAP_DEPTH and THR_DEPTH and step by their STEP fields. The CTLE code follows
the sign product with the decision three bits earlier, summed over CTLE_WINDOW words, and moves by one only
where the sum leaves +/-CTLE_DEAD_ZONE, so a small residual cursor 3 leaves it where it is. Codes clamp at
their ends. A code written through the register port is frozen against its loop by its OVERRIDE bit; clearing
the bit hands the code back to the loop from that value.

Registers
~~~~~~~~~

Every register is 16 bits on word_clk. Reserved bits and addresses 0x1C to 0x1F read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] run, [1] restart, [2] prbs_clear; restart and prbs_clear act once and read 0
     - 0x0001
     - RW
   * - 0x01
     - STATUS
     - [3:0] state, [4] trained, [5] fail, [7:6] fail code, [11:8] saturated slicers (de, do, ee, eo)
     - 0x0000
     - RO
   * - 0x02
     - OVERRIDE
     - [0] ctle, [1] tap1, [2] tap2, [3] thr, [4] trim_de, [5] trim_do, [6] trim_ee, [7] trim_eo; set by a
       write to the code
     - 0x0000
     - RW
   * - 0x03 to 0x06
     - CTLE, TAP1, TAP2, THR
     - [3:0], [5:0], [4:0], [4:0]: the code in use
     - 0
     - RW
   * - 0x07 to 0x0A
     - TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO
     - [6:0] sign and magnitude, bit 6 negative
     - 0
     - RW
   * - 0x0B
     - CM_WAIT
     - common-mode wait in units of 64 words
     - 898
     - RW
   * - 0x0C
     - DCC_WAIT
     - dcc wait in words
     - 64
     - RW
   * - 0x0D
     - CAL_WINDOW
     - [7:0] words counted for each trim step
     - 16
     - RW
   * - 0x0E
     - CAL_TIMEOUT
     - words allowed in each calibration state
     - 12288
     - RW
   * - 0x0F
     - ADAPT_MIN
     - words before an adaptation state may end
     - 4096
     - RW
   * - 0x10
     - ADAPT_TIMEOUT
     - words allowed in each adaptation state
     - 32768
     - RW
   * - 0x11
     - STEP
     - [2:0] tap1, [6:4] tap2, [10:8] thr step in codes
     - 0x0111
     - RW
   * - 0x12
     - TAP_DEPTH
     - [11:0] accumulator depth of tap 1 and tap 2
     - 64
     - RW
   * - 0x13
     - THR_DEPTH
     - [11:0] accumulator depth of thr
     - 16
     - RW
   * - 0x14
     - CTLE_WINDOW
     - [11:0] words summed for each CTLE decision
     - 512
     - RW
   * - 0x15
     - CTLE_DEAD_ZONE
     - dead zone of that sum (at most 16 a word)
     - 2304
     - RW
   * - 0x16, 0x17
     - PRBS_ERRORS
     - 32-bit count of checker mismatches, low and high halves
     - 0
     - RO
   * - 0x18, 0x19
     - PRBS_BITS
     - 32-bit count of bits checked, low and high halves
     - 0
     - RO
   * - 0x1A, 0x1B
     - WORDS
     - 32-bit count of words from reset release or restart to trained or fail
     - 0
     - RO

A read of PRBS_ERRORS low captures the other three PRBS halves and a read of WORDS low captures WORDS high, so
each 32-bit pair reads consistently. The checker is self-synchronising: it predicts each received bit from the
seven before it (x^7 + x^6 + 1), so an isolated bit error counts three times. Both counters stop together near
full scale.

.. list-table::
   :header-rows: 1

   * - Fail code (STATUS[7:6])
     - Meaning
   * - 0
     - none
   * - 1
     - a calibration state ran past CAL_TIMEOUT
   * - 2
     - an adaptation state ran past ADAPT_TIMEOUT
   * - 3
     - a slicer's trim saturated; STATUS[11:8] names it

Performance
-----------

The sign-off figures of every row, at every corner that it names, are in the README's results table. The lane
runs below are lane_long and lane_short at tt in the last sign-off run of ``.ci/run`` on 2026-12-21, with
dfe_half extracted, and the codes that rx_ctrl trained on the model fitted at tt in the same bench.

.. list-table::
   :header-rows: 1

   * - At tt
     - Long channel
     - Short channel
   * - Words from reset release to trained (RTL on the model)
     - 69,671
     - 66,087
   * - CTLE code
     - 12
     - 0
   * - tap1 and tap2 codes
     - 7 and 6
     - 15 and 5
   * - thr code (dlev, mV)
     - 14 (195)
     - 17 (234)
   * - Main cursor at the sampling instant, mV (model)
     - 183
     - 249
   * - Sampling instant after the start of a bit, ps
     - 6385
     - 960
   * - Bit errors in 256 compared bits (dfe_half extracted)
     - 0
     - 0
   * - Eye at the slicer input, mV (dfe_half extracted)
     - 293.5
     - 401.4
   * - Same eye from the model, mV
     - 285.2
     - 469.5
   * - Worst-case (peak-distortion) eye of the model, mV
     - 220.6
     - 459.4
   * - Timing margin at an estimated 1e-12, UI (model)
     - 0.281
     - 0.424
   * - Supply energy, pJ/bit (dfe_half extracted)
     - 6.87
     - 6.93

On the short channel the model's eye is 17% above the transistors' in this run, where that channel trained to
CTLE code 0, against 3% in the run before the layout, where it trained to code 3. The cause is not found. No row
judges that channel's agreement, and the item is in ``signoff/pending``.

The timing margins are estimates of the model: peak-distortion analysis of the pulse response at the trained
CTLE code with the trained tap weights held while only the phase moves, with Q = 7.03 for 1e-12, 2 ps rms
jitter, 1 mV rms noise, the residual-offset limit of 12 mV (the slicer bench measures at most 0.69 mV over 20
samples at tt, so this is conservative) and the 2% duty-error limit applied as the full spacing between even and
odd samples. The sampling instant is the centre of that eye, and the lane's bench clock is placed there less
the clock path delay of the same corner.

.. figure:: img/margin_long_tt.png

   Worst-case half opening of the long channel against phase at tt, with the trained codes held, and the
   threshold of offset and Q times the noise (written by ``python -m abateslicer.plots``, as ``make plots``
   does, from the lane_long run at tt of the sign-off run).

Drawn block
-----------

dfe_half is the tap-1 path of one half: its summer, its data slicer and the slicer's SR latch. It is drawn
once by ``layout/dfe_half.py`` and placed twice in the lane, the odd half mirrored, so that the right edges face
each other. The tap-1 inputs (d1p, d1n) and the SR latch outputs (qp, qn) are on that edge, and the top level's
crossing joins each half's qp and qn to the other's d1p and d1n; rx_lane keeps its estimated loads for the
crossing and the route to the demux. The slicer sits below the summer with the right edges aligned. The tap-1
pair is in the summer's lower-right corner and the SR latch in the slicer's upper-right corner. The main and
input pairs are split into halves placed ABBA, the latch pairs, threshold legs with their dummy and
compensation capacitors are mirrored about the StrongARM's axis, and the two MIM capacitors lie on Metal5 and
TopMetal1 over the summer's current sources. The other blocks are not drawn.

.. list-table::
   :header-rows: 1

   * - Drawn dfe_half
     - Value
   * - Size
     - 37.00 x 87.70 um (3244.9 um2)
   * - Devices matched by LVS (fingers and parallel halves merged)
     - 93, 31 ports
   * - DRC errors (the kit's KLayout deck, antenna and density rules not run)
     - 0
   * - Wiring capacitance of the whole block (extracted, capacitance only)
     - 665.8 fF

Figures from ``signoff run signoff/dfe_half.toml`` in the CI run of 2026-12-21.

The wiring capacitance of the nets in the tap-1 path, every extracted capacitor on the net, to ground and to
other nets (``python -m abateslicer.extracted wiring`` on the extraction of that run):

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Net
     - fF
   * - d1p
     - 2.22
     - d1n
     - 1.73
   * - qp
     - 11.80
     - qn
     - 11.64
   * - outp
     - 22.58
     - outn
     - 22.91
   * - tap-1 tail (xsum_t1)
     - 9.54
     - clk
     - 8.19

The tap-1 loop, from one half's slicer clock edge to the other half's summer output settled within 10% of its
tap-1 step, with two dfe_half wired as in the lane and rx_lane's estimated crossing wires (bench tap1):

.. list-table::
   :header-rows: 1

   * - Tap-1 loop, ps (limit 650)
     - tt
     - ss
     - ff
   * - dfe_half extracted (``signoff run signoff/dfe_half.toml``, CI run of 2026-12-21)
     - 343
     - 438
     - 278
   * - Schematic (``signoff sim signoff/dfe_half.toml tap1 --schematic``, same day, outside CI)
     - 280
     - 356
     - 227

Magic writes the extraction finger by finger. ``make extract`` joins equal fingers between the same nets into
one device with m (``python -m abateslicer.extracted merge``), which simulates as the fingers do and about seven
times faster, and the configurations simulate that netlist.

.. figure:: img/dfe_half_layout.png

   The drawn dfe_half, summer above and slicer below, in the kit's layer colours (written by ``make
   layout-plot`` from the GDS that ``layout/dfe_half.py`` writes).

Supply
------

The lane draws 8.6 mW at tt with the clock path (6.87 pJ/bit over 800 ps a bit, lane_long at tt in the
sign-off run). The split of that power by block is not measured yet.

Simulation cost
---------------

rx_lane holds 800 MOS devices with dfe_half extracted (each half's equal fingers joined into one device with
m, 127 devices a half against 89 on its schematic). In the last sign-off run of 2026-12-21, with the benches
side by side on eight cores, lane_long cost 2.28, 2.20 and 2.30 CPU s a bit at tt, ss and ff and lane_short
1.98 at tt, at a 20 ps maximum step, against a budget of 2 (1.95 to 2.52 in two earlier CI runs of this
design, whose other figures were the same); the run before the layout, on the schematic, cost 2.12 to 2.13,
and the first lane's runs 1.0 to 1.25. A 60 ns run of the lane deck with the earlier summer and
slicer and the same stimulus took the same CPU time as the design of the time (141 against 140 s), so the rise
before the layout did not come from the circuit changes; its cause is not found, and the item is in
``signoff/pending``. The whole of ``.ci/run`` took 2287 s on eight cores (1324 s of rows and 700 s of planted
faults in the lane's configuration, about 100 s for the drawn block's), against the 30 minutes aimed for; this
too is in ``signoff/pending``.
