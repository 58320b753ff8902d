abateslicer datasheet
=====================

abateslicer is one NRZ receive lane at 1.25 Gb/s in IHP SG13G2 1.2 V CMOS, from the pads to a 16-bit word at
78.125 MHz. The pads are terminated with 50 ohm a side to a bypassed common mode near 0.76 vdd. One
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

Block diagram
-------------

::

    padp, padn ── rx_term ── ctle ──┬── dfe_half, even ── error slicer, even
                 ESD, 50 ohm a side │   summer, taps 1 and 2,   │
                 to vcm             │   data slicer             │
                                    │     ▲ tap 1 crosses ▼     │
                                    └── dfe_half, odd ─── error slicer, odd
                                            │      │          │      │
                                        demux4 demux4     demux4 demux4   (1:4, 156.25 MHz out)
                                            qde    qdo        qee    qeo
                                            └──────┴────┬─────┴──────┘
                                                        ▼ 16 bits
    ckp, ckn ── qgen ──┬── pi (pid) ── dcc ── clk, clkb ── clkdiv ── word_clk ─► rx_ctrl ─► data_o[15:0]
                ph0,   │                 offset corrector,               capture, sequencer, offset
                ph90,  │                 duty detector, OTA              calibration, SS-LMS, PRBS7
                ph180, └── pi (pie) ── dcc ── eclk, eclkb                   │
                ph270                           │          cal, en, CTLE, tap, thr and
                                                ▼          trim codes to rx_lane
    ctle outputs ── edge slicers, even and odd ── demux4 demux4 ── qxe, qxo (16 edge bits a word)
    iref ── bias ── tail currents of the CTLE, summers, slicers, qgen, interpolators and dcc

The analog lane (rx_lane) and the logic (rx_ctrl) are separate blocks. rx_lane's code ports take rx_ctrl's
registered outputs as static CMOS levels, and rx_ctrl takes the sixteen demux outputs and word_clk. The
interpolator codes and the edge slicers' trims are not driven by rx_ctrl yet, and rx_ctrl does not read the
edge bits: in every lane run below the bench sets both interpolator codes from the model and holds the edge
trims at zero.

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
     - high runs qgen's delay-locked line, and each duty-cycle loop from the second rise of its own clock; low
       holds the line's control at 0.61 vdd, a delay short of one period, and presets the loops' detectors and
       integrators. en must stay low from power-up until vdd and iref have been steady for at least 38 ns. Held
       high through power-up, or raised sooner, en can leave qgen unlocked with no clk until it is taken low and
       raised again (Duty-cycle loops from en)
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
     - threshold of both error slicers (+dlev), unsigned, 16 to 20 mV a code up to code 16, falling to about
       10 mV a code from 24 to 31 (Error threshold)
   * - pid6..pid0, pie6..pie0
     - in
     - phase codes of the data and edge interpolators in Gray code, 128 codes a period (12.5 ps a code), a
       higher code later; a change must move one pin (one code step), and it reaches the slicer clock within
       the latency given under Code changes
   * - trxe6..0, trxo6..0
     - in
     - offset trim of the even and odd edge slicers, coded as the other trims
   * - qde0..3, qdo0..3
     - out
     - data bits of the even and odd halves, four each, q0 the oldest
   * - qee0..3, qeo0..3
     - out
     - error bits of the even and odd halves
   * - qxe0..3, qxo0..3
     - out
     - edge bits: qxe samples the crossing after each even bit, qxo the crossing after each odd bit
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

Clock path
----------

qgen buffers the bench clock and drives a delay-locked line of four current-starved stages. ph0 is the
buffered clock and ph90, ph180 and ph270 are the outputs of the first three stages; the fourth stage's output
goes to a phase-frequency detector with a dummy load equal to a phase output's. The detector compares rising
edges only, so the bench clock's duty does not enter the phases, and it drives a charge pump onto the
stages' control. While en is low the control is held at 0.61 vdd by a divider, where the line's delay lies
short of the 1.6 ns period at every corner and crossing: 1.46 ns at ss, 1.03 ns at tt, 0.74 ns at ff and 1.44 ns
at ss devices and -40 C. Near vdd the delay hardly moves with the control (1.25 ns at vdd and 1.36 ns at 0.8 V at
ss), so a line preset there spent most of its lock crossing that part of its curve. After en the detector
ignores the first input edge and pairs each line edge with the input edge one period after the edge that
launched it, so a line that starts short at ff is not read as late. The delay reaches 1.9 ns at ff (sweeps of
the control on the line alone, outside CI, the last on this netlist on 2026-12-24).

Each interpolator (pi) rebuilds two clocks of 50% duty from the phases' rising edges, each half-period latch set
by a pulse three gates long on one phase's rising edge, so the phases' own high time, which follows the bench
clock's duty (43% at tt with 55% in), does not enter them. It filters the two clocks into slow ramps and blends
two neighbouring phases in four nmos pairs on shared rppd loads. pi[6:5] selects the quadrant
and a current DAC of one fixed unit and five binary bits blends the two pairs of the quadrant, so 128 codes span
one period and a higher code is later. The code pins take Gray code, so neighbouring codes differ in one pin.
The blend bits are the binary of pi[4:0] alone, which counts up in the even quadrants and down in the odd ones;
the set bits go to the pair of 90 degrees while pi6 is low and 270 while it is high, the clear bits to 0 while
pi5 is low and 180 while it is high, and the unit to the pair of the quadrant. At a carry of the quadrant only
pi5 or pi6 changes, the branch that it switches carries no current, and only the unit moves, between the two
pairs of that step; a small capacitor from the opposite gate to each pair's tail takes back the charge that the
steering switch's gate puts there. A current-mode converter turns the block's own output into a CMOS strobe
(sq), and one inverter chain from it clocks the code path. Capture latches with regenerative feedback take the
pins and close two gates after sq falls, so a capture that meets a changing pin gives the old code or the new
one. A decoder turns the captured pi[4:0] into the blend bits, and half a period later, for five gates after sq
rises, the blend latches load it. Each bit has a latch for its level and one for its complement; the one written
low moves first, and each drives the switch of the other side through an inverter, so a bit's current reaches
its new branch before it leaves the old one and every bit starts on the same edge. The load comes 352 ps (ff) to
608 ps (ss) after the output's rising crossing and at least 205 ps before its falling crossing at every corner
and crossing (development runs of the pi deck at the step from 47 to 48 on 47f334f, which differs from this
netlist in those four capacitors and the half-period latches' set, 2026-12-23). The capture latches open again only after the blend latches
have closed, and no clock edge depends on a weak device. While en is low every latch is open, so the block
starts from any state. A dcc after each interpolator makes the CMOS clocks: clk and clkb for the data and error
slicers, demux and dividers, eclk and eclkb for the edge slicers. Each dcc starts its loop on the second rise of
its own clock after en, through two flip-flops that en low clears, and holds its detector and integrator preset
until then, because until qgen has locked the interpolator's output is held or far from 50%.

The edge code is the data code plus 32 (400 ps). The edge slicers are the slicer cell on the CTLE outputs with
the threshold at zero; qxe samples the crossing after each even bit on eclk and qxo the crossing after each odd
bit on eclkb. Each edge demux4 takes the clocks of the data half sampled 400 ps before it, so the edge bits
leave in the data bits' order: in a capture, qxo0 qxe0 qxo1 qxe1 and so on, each the crossing after the data
bit of the same position (read off lane_long at tt of the CI run of d98e939, where this order and the data's
latency agree with the sent bits at every pair of equal bits).

The figures below come from ``signoff sim signoff/abateslicer.toml qgen --corner tt,ss,ff --samples 0`` on
693659a (2026-12-24, nominal, schematic). qgen's bench starts from en with the bench clock at 45% and 55% duty:

.. list-table::
   :header-rows: 1

   * - Corner, input duty
     - Locked delay, ps
     - Spacings, ps
     - Largest spacing error, ps
     - Lock from en, ns
   * - tt, 45%
     - 1595.0
     - 398.6 / 398.9 / 399.2 / 403.4
     - 3.38
     - 8.3
   * - tt, 55%
     - 1595.4
     - 399.1 / 399.3 / 399.2 / 402.4
     - 2.40
     - 8.5
   * - ss, 45%
     - 1605.9
     - 402.2 / 400.8 / 401.0 / 396.1
     - 3.90
     - 10.0
   * - ss, 55%
     - 1607.0
     - 402.9 / 401.2 / 401.2 / 394.6
     - 5.39
     - 10.2
   * - ff, 45%
     - 1606.4
     - 399.7 / 402.0 / 402.9 / 395.4
     - 4.56
     - 5.1
   * - ff, 55%
     - 1606.1
     - 400.6 / 402.4 / 402.4 / 394.6
     - 5.40
     - 10.0

At the crossings of ``make crossed`` (``signoff sim signoff/crossed/abateslicer.toml qgen --corner
ss_cold,ss_cold_1v26,ff_hot,ss_bcs,ff_wcs --samples 0`` on 693659a, the target's command at every crossing)
every spacing stays within 10 ps of a quarter period. Before the dummy load on ph360 became a pair of gates held
in depletion, ss devices with bcs passives gave 10.2 ps at 45% and 11.8 ps at 55%, and the line did not stay
within 10 ps before the run's end:

.. list-table::
   :header-rows: 1

   * - Crossing, input duty
     - Locked delay, ps
     - Spacings, ps
     - Largest spacing error, ps
     - Lock from en, ns
   * - ss, 1.14 V, -40 C, 45%
     - 1592.1
     - 401.4 / 397.9 / 397.7 / 403.0
     - 3.01
     - 11.7
   * - ss, 1.14 V, -40 C, 55%
     - 1592.0
     - 401.5 / 397.7 / 397.9 / 402.9
     - 2.87
     - 10.2
   * - ss, 1.26 V, -40 C, 45%
     - 1596.7
     - 401.4 / 399.6 / 399.4 / 399.6
     - 1.41
     - 10.0
   * - ss, 1.26 V, -40 C, 55%
     - 1596.0
     - 401.3 / 399.5 / 399.4 / 399.8
     - 1.27
     - 8.6
   * - ff, 1.14 V, 125 C, 45%
     - 1597.2
     - 396.2 / 398.5 / 399.7 / 405.6
     - 5.64
     - 9.9
   * - ff, 1.14 V, 125 C, 55%
     - 1597.3
     - 397.3 / 399.3 / 399.2 / 404.2
     - 4.21
     - 6.8
   * - ss devices, bcs passives, 45%
     - 1604.6
     - 402.1 / 400.4 / 400.6 / 397.0
     - 3.01
     - 8.4
   * - ss devices, bcs passives, 55%
     - 1605.7
     - 402.8 / 400.8 / 400.9 / 395.5
     - 4.49
     - 8.6
   * - ff devices, wcs passives, 45%
     - 1606.1
     - 399.7 / 401.9 / 402.7 / 395.7
     - 4.34
     - 6.7
   * - ff devices, wcs passives, 55%
     - 1605.5
     - 400.4 / 402.3 / 402.3 / 395.0
     - 4.96
     - 6.8

The interpolator sweep runs the bench clock through qgen, one interpolator and a dcc with 100 fF on each
slicer clock (estimated) and the other interpolator's input capacitance on the phases. qgen, the interpolator
and the dcc start at en, as in rx_lane, and the first code is held for 75.2 ns. Every other code is held for four periods, because a change reaches clk up to 2.7 periods after
it leaves the pins (Code changes), and the phase of clk's last rise and the duty error of the period that ends there are read, at a 15 ps largest step (against 10 ps it moved no step or integral
error by more than 0.45 ps, and took a quarter less CPU). The pi bench sweeps all 128 codes in three decks side by
side, with the bench clock at 45% in CI: they read codes 0 to 43, 43 to 86, and 86 to 127 and 0 again, each after
four lead-in codes (124 to 127, 39 to 42 and 82 to 85), because a deck's first code, held through the settling,
reads up to 1.3 ps from its reading inside the sweep. Each deck's readings are shifted onto the one before at
the code that both read, so every step, 127 to 0 among them, is made inside one deck; the bench prints as
``splice_closure_ps`` how far the last deck's code 0 then lies from the first's, a period later. The phase is read at clk and not at the
interpolator's output, because the dcc's delay follows the interpolator's output swing (571.3 ps at code 0 and
587.8 ps at code 16, settled at tt). The tables come from ``signoff sim signoff/abateslicer.toml pi --corner
tt,ss,ff -j 3`` on adcff28's tree, the three-deck sweep (nominal, schematic, outside CI, beside the quadrant swap's
tt run, 2026-12-24); the two-deck sweep of .ci/run on a clean clone of 24a5380 gave the same steps to 0.01 ps
and integral errors to 0.02 ps. The phase of every eighth code after
code 0:

.. list-table::
   :header-rows: 1

   * - Code
     - tt, ps after code 0
     - ss
     - ff
   * - 0
     - 0.0
     - 0.0
     - 0.0
   * - 8
     - 98.8
     - 107.1
     - 94.9
   * - 16
     - 210.9
     - 214.2
     - 216.5
   * - 24
     - 313.5
     - 314.2
     - 321.7
   * - 32
     - 397.2
     - 399.0
     - 400.8
   * - 40
     - 496.8
     - 506.4
     - 495.3
   * - 48
     - 611.6
     - 614.6
     - 615.7
   * - 56
     - 717.5
     - 715.0
     - 720.8
   * - 64
     - 799.5
     - 800.2
     - 800.0
   * - 72
     - 898.0
     - 907.1
     - 895.1
   * - 80
     - 1011.1
     - 1014.3
     - 1016.5
   * - 88
     - 1113.4
     - 1114.2
     - 1121.3
   * - 96
     - 1197.1
     - 1198.9
     - 1200.5
   * - 104
     - 1296.8
     - 1306.0
     - 1295.5
   * - 112
     - 1411.5
     - 1413.6
     - 1415.7
   * - 120
     - 1516.0
     - 1514.3
     - 1521.2

.. list-table::
   :header-rows: 1

   * - Interpolator sweep
     - tt
     - ss
     - ff
   * - Phase of code 0 after the bench clock, ps
     - 783.2
     - 1007.7
     - 604.0
   * - Largest step, ps
     - 15.29
     - 15.51
     - 16.52
   * - Smallest step, ps
     - 8.15
     - 9.19
     - 7.46
   * - Steps that move the clock earlier
     - 0
     - 0
     - 0
   * - Integral error, ps
     - 13.49
     - 10.90
     - 16.34
   * - Largest duty error at clk, %
     - 0.26
     - 0.40
     - 0.30
   * - pi supply current, uA
     - 650.2
     - 591.0
     - 733.3
   * - pi output common mode, V
     - 0.849 to 0.857
     - 0.785 to 0.799
     - 0.904 to 0.911
   * - Smallest pi output swing, mVppd
     - 490.1
     - 384.5
     - 594.3

Every row of the project's own holds at each corner. The largest steps are 15.3 ps at tt (39 to 40), 15.5 ps
at ss (48 to 49) and 16.5 ps at ff (13 to 14), none at a carry of the quadrant. The three decks close on code 0
within 0.02, 0.11 and 0.28 ps at tt, ss and ff (``splice_closure_ps``).

``make pi-duty55`` runs the same sweep with the bench clock at 55% (``signoff sim signoff/abateslicer.toml pi
--corner tt,ss,ff --at duty=0.55 -j 3``, the target's command with three runs at once, on 45998ea, the one-deck
sweep, outside CI, 2026-12-24, schematic):

.. list-table::
   :header-rows: 1

   * - Bench clock at 55%
     - tt
     - ss
     - ff
   * - Largest step, ps
     - 15.17
     - 15.21
     - 16.39
   * - Smallest step, ps
     - 7.99
     - 9.00
     - 6.94
   * - Steps that move the clock earlier
     - 0
     - 0
     - 0
   * - Integral error, ps
     - 12.71
     - 10.78
     - 17.01
   * - Largest duty error at clk, %
     - 0.28
     - 0.38
     - 0.27

Every row holds at 55% as well. On d98e939 the step from code 10 to 11 at ff was 20.1 ps at 55%; on 45998ea it
is 14.7 ps (13.9 at tt, 14.2 at ss). A sweep of codes 8 to 13 on d98e939's netlist at ff and 55% in a deck of
its own gave 13.1 to 17.1 ps and did not repeat it, so its cause on d98e939 is not shown; the code path it
ran through is gone.


Duty-cycle loops from en
~~~~~~~~~~~~~~~~~~~~~~~~

The dcc bench (``.venv/bin/python -m abateslicer.lane dcc``, read by the rows duty_error, duty_error_corners,
dcc_settling and dcc_settling_lane) runs rx_lane whole, dfe_half extracted, with the data path at rest: the pads
sit at the termination and every code but the interpolators' is 0. vdd and iref ramp from zero over 2 ns with no
operating point, the bench clock (625 MHz, 800 mVppd around 0.8 V, 50 ohm a side, 100 ps edges) runs from
1 ns, en and rstb rise 38 ns after the ramp, once vdd and iref have settled, and the code pins follow vdd, with
data code 0 and edge code 32. The ramp runs, with en low, to 1 ns before en at a 100 ps largest step; a second
run of the same deck takes every node's voltage at that instant as its initial condition (.ic, which holds each
node there for the operating point) and runs from there to 50 ns after en at a 15 ps largest step. Each clk rise gives the duty
error of the period that it ends, from the crossings of clk and clkb at vdd/2, and a stopped clock counts 50%;
the settling is the time from en until every later period stays within 2% of 50%, and the duty error is the
mean over the last 10 ns. The same is read of eclk and eclkb. Nominal figures of .ci/run on a clean clone of
24a5380 (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner, bench clock
     - clk duty error, %
     - clk settling from en, ns
     - eclk duty error, %
     - eclk settling from en, ns
   * - tt, 45%
     - 0.093
     - 13.6
     - 0.026
     - 13.7
   * - tt, 50%
     - 0.092
     - 13.6
     - 0.014
     - 13.7
   * - tt, 55%
     - 0.068
     - 13.6
     - 0.015
     - 13.8
   * - ss, 45%
     - 0.167
     - 28.2
     - 0.105
     - 21.1
   * - ss, 50%
     - 0.135
     - 21.5
     - 0.126
     - 21.9
   * - ss, 55%
     - 0.080
     - 22.8
     - 0.119
     - 23.2
   * - ff, 45%
     - 0.048
     - 13.8
     - 0.042
     - 14.0
   * - ff, 50%
     - 0.079
     - 23.7
     - 0.034
     - 18.6
   * - ff, 55%
     - 0.072
     - 24.4
     - 0.058
     - 24.1

Over the 20 mismatch samples at tt at each of 45% and 55% (duty_error), the worst clk duty error is 0.293%
(sample 16 at 45%) and the longest clk settling 24.7 ns (sample 6 at 55%); eclk's worst is 1.41% (sample 6 at
55%) and its longest 24.8 ns. Each loop starts on the second rise of its own clock after en (Clock path), so the
settling is qgen's lock and the interpolator's start (qgen's table above) and then the loop's own few periods.
At ss and 45% the loop overshoots: clk's duty error falls to 0.1 to 0.5% 23 ns after en and comes back to 1.6
to 2.3% near 26 to 28 ns, so its settling reads 20.8 ns where that overshoot stays under 2% and 28.2 ns where it
does not. The one-run deck from the ramp at 15 ps read 20.8 ns (.ci/run on b2e5e42), the ramp at 100 ps handed to
the run from en 28.2 ns (.ci/run on 24a5380), and the one-run deck at 25 ps 27.9 ns (signoff sim on a copy of
45998ea); the two CI runs' clk duty error differed before it too (9.5 against 7.5% 16 ns after en), although
qgen's and both dcc's controls at 40 ns had differed by 0.2 mV at most in the ramp at 100 ps against 15 ps (tt,
45%, outside CI). Over the same 10 ns from 40 ns after en, the handed-over run read the one-run deck's duty error
and settling at tt and ff to 0.001 points and 0.1 ns, and at ss 0.167, 0.135 and 0.080% against 0.129, 0.075
and 0.080%, and 28.2, 21.5 and 22.8 ns against 20.8, 22.5 and 22.8 ns (45, 50 and 55%).

This start sets the wait that the port table gives for en, 38 ns of steady vdd and iref. In each of the 49 runs
of that CI run, and of .ci/run on a clean clone of 6ed58e9, qgen's control left its preset and locked: its means
over 5 ns windows in the last 20 ns agree within 0.2 mV, at 0.54 to 0.56 V at tt, 0.64 V at ss and 0.50 V at ff
(read afterwards from the waveforms that each run writes). No bench of the project raises en sooner after the
ramp, or holds it high through power-up. Held high, qgen's control starts near 0 V on its loop capacitor, and
since the line's stage currents and both pump currents are set from it, neither the line nor the pump can run.

Placing the sample
~~~~~~~~~~~~~~~~~~

Every lane run starts the bench clock at a phase drawn from a fixed seed for the run's name, within one
period after 1 ns. The data code is the one whose sampling instant lies nearest the centre of the eye with
every trained code held, modulo one UI, and the edge code is 32 codes later. Each blocks and lane bench finds it
from its own runs of the interpolator deck of the pi bench, which it makes only around its samples. Code 0,
settled alone beside the block decks, gives the clock path's delay; the line of one step a code through it
predicts the data code, and a window of seven codes around that code and another around its twin half a period
later (the same instant modulo one UI, on the other slicer clock) are swept after training. A window whose
nearest code lies at its edge is widened by seven more codes. The lanes then settle the edge code alone where no
window holds it. The line misses a code's phase by at most twice the integral error (36 ps at ff), so the
windows hold the nearest code without widening at tt, ss and ff, and the codes placed are those of the whole
sweep. The model's phase error is the distance of that instant from the centre; the
measured one is the mean of the even and odd sampling phases of the lane run against the same centre. The
margin is the model's timing margin with the sample at the chosen code (at the centre in parentheses). The
share of transitions whose edge sample equals the earlier bit is read from the edge demux outputs, aligned to
the sent bits where no transition lies between two bits (100% agreement there in every run), and the model's
share comes from the pulse response at the CTLE output at the edge phase.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench clock phase, ps
     - Data and edge codes
     - Eye centre, ps (model)
     - Phase error of the code, ps (model)
     - Phase error measured, ps
     - Margin at the code, UI (at the centre)
     - Edge samples equal to the earlier bit, % (model)
     - Bit errors, eye mV
     - CPU s a bit
   * - lane_long at tt
     - 922.9
     - 56, 88
     - 6406.1
     - 2.5
     - 2.8
     - 0.271 (0.274)
     - 55.0 (10.9)
     - 0, 265.3
     - 2.28
   * - lane_long at ss
     - 526.2
     - 8, 40
     - 6432.1
     - 1.0
     - 3.3
     - 0.233 (0.234)
     - 63.1 (32.8)
     - 0, 227.6
     - 1.98
   * - lane_long at ff
     - 1572.3
     - 81, 113
     - 6399.6
     - 5.9
     - 9.9
     - 0.207 (0.215)
     - 27.9 (45.3)
     - 0, 196.4
     - 2.45
   * - lane_short at tt
     - 1371.5
     - 99, 3
     - 976.0
     - 3.3
     - 6.4
     - 0.417 (0.422)
     - 44.6 (0.0)
     - 0, 396.1
     - 2.14

The model's edge share misses the lane's by 17 to 44 points: its edge sample falls on the steep part of the
crossing, where a few ps move the share by tens of points, and the model's CTLE output carries the load of one
summer, where the lane's carries two. The cause is not analysed further; the edge samples are not used by the
logic yet.

Code changes
~~~~~~~~~~~~

``make pi-carry`` runs both interpolators on one qgen, each into its own dcc with 100 fF on each clock phase,
and toggles both codes across a carry while the instant of the change slides 12.5 ps a change against the
output. Four decks a corner, one for each carry of the data code (31/32, 63/64, 95/96, 127/0) with the edge code
32 above it, bring every carry to each interpolator, up and down, at every point of one clk period 25 ps apart
(128 changes a deck, each held four periods). For each change the bench reads every clk rise until the next
change against the old and the new code's phase, the delay from the last clk rise to the change, and the
latency to the first clk rise nearer the new phase. It also reads the narrowest high or low pulse of clk and
eclk and counts rise-to-rise intervals outside half a period to one and a half. The runs are
``python -m abateslicer.lane pi_carry --corner tt|ss|ff`` (the targets' command) on 30a7da8, 2026-12-23, outside
CI and signoff, each beside other runs, all on the schematic:

.. list-table::
   :header-rows: 1

   * - Carry sweep
     - tt
     - ss
     - ff
   * - Largest distance of a clk rise from the old and the new phase, data / edge, ps
     - 2.67 / 2.59
     - 1.81 / 1.81
     - 3.42 / 3.41
   * - Where (interpolator, carry, direction, pin delay after a clk rise)
     - data, 31/32, down, 121 ps
     - data, 127/0, down, 318 ps
     - data, 95/96, up, 570 ps
   * - Narrowest clk and eclk pulse, ps
     - 790.0 / 790.2
     - 783.9 / 783.9
     - 787.7 / 788.0
   * - Lost or extra clk edges
     - 0
     - 0
     - 0
   * - Latency from the pins to the moved clk rise, clk periods
     - 1.62 to 2.68
     - 1.62 to 2.68
     - 1.64 to 2.67
   * - CPU s (four decks)
     - 7219
     - 6675
     - 7419

Every clk rise lies within 3.5 ps of the old or the new code's phase at every corner, a quarter of a step, and
no clk edge is lost. On 1f9b437, where every blend bit and both quadrant trees switched at a carry, ss gave one
rise 90 to 131 ps off at some pin delays and 16.9 to 22.7 ps after every down step at 63/64 and 127/0 (design
notes). The latency is the capture (up to a period after the change), the load half a period later and the
dcc's delay, 1.62 to 2.68 clk periods at every corner. The word model of the CDR loop must apply each code at
this latency, about two clk periods, which is a quarter of a word.

``make lane-stepped STEP_DELAY_PS=121`` runs lane_long at tt and walks the data code a step a word from its
placed code to the nearest carry, from 30 ns on, then crosses the carry every word, each change 121 ps after a
clk rise (the worst delay of the tt carry sweep), cycled with 6.25 and 12.5 ps either side, because the bench
predicts the clk rise on the line of one step a code. On 30a7da8 (outside CI and signoff, 2026-12-23, beside the
55% sweep, the carry sweep at ff and .ci/run for parts of its run) the code walked from 119 to 127 and crossed
the carry from 127 to 0 13 times over the 256 counted bits, with 0 bit errors, and the narrowest high or low
pulse of clk and clkb over those bits was 783.2 ps. The run took 3.26 CPU s a bit with 1920 MOS devices. On
6f9b1ef's tree with the lanes at a 15 ps largest step (outside CI, 2026-12-23, beside signoff sim of lane_long at
ss and, for its last minutes, .ci/run) it walked and crossed the same way, 13 crossings, 0 bit errors, narrowest
pulse 784.6 ps, at 3.62 CPU s a bit. The worst delays at ss and ff (318 and 570 ps) were not run in a lane.

The lane's own cost alone was measured on an earlier revision of the interpolator with 50 ns of settling (1436
devices, 40 ps): 2.54 CPU s a bit at tt beside the two block designers' runs, outside CI; lane_long at ss alone
on 2026-12-22 is given under Simulation cost.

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
runs below are lane_long and lane_short at tt in the CI run of d98e939 (``.ci/run`` on a clean clone,
2026-12-21), with dfe_half extracted, the codes that rx_ctrl trained on the model fitted at tt in the same run,
and the interpolator codes of the section on placing the sample.

.. list-table::
   :header-rows: 1

   * - At tt
     - Long channel
     - Short channel
   * - Words from reset release to trained (RTL on the model)
     - 69,671
     - 66,087
   * - CTLE code
     - 11
     - 0
   * - tap1 and tap2 codes
     - 8 and 6
     - 14 and 4
   * - thr code (dlev, mV)
     - 9 (164)
     - 13 (235)
   * - Main cursor at the eye centre, mV (model)
     - 168
     - 240
   * - Sampling instant after the start of a bit, even and odd half, ps (transistors)
     - 6409.9 and 6407.9
     - 970.6 and 968.7
   * - Bit errors in 256 compared bits (dfe_half extracted)
     - 0
     - 0
   * - Eye at the slicer input, mV (dfe_half extracted)
     - 265.3
     - 396.1
   * - Same eye from the model, with the front end's compression, mV
     - 265.5
     - 410.8
   * - Same eye from the linear model, mV
     - 261.7
     - 453.7
   * - Worst-case (peak-distortion) eye of the model, mV
     - 202.1
     - 442.7
   * - Timing margin at an estimated 1e-12 at the interpolator code, UI (model)
     - 0.271
     - 0.417
   * - Supply energy, pJ/bit (dfe_half extracted)
     - 8.84
     - 8.85

The transistors' level on the short channel stops growing after three equal bits, where a linear model's keeps
growing, because the CTLE and the summer compress that channel's low-frequency swing at CTLE code 0. The model
takes that compression for the lane comparison from a dc transfer deck of the CTLE and of the summer at the
corner (bench transfer), and its short-channel eye lies 3.7% from the transistors' (row
model_eye_agreement_short, at most 20%) against 14.5% for the linear model. The margin and the word model that
rx_ctrl trains on stay linear (see the open items).

At ss and ff the long channel's lane and both channels' training run in the same sign-off run (nominal, no
mismatch); the short channel's lane runs at tt only.

.. list-table::
   :header-rows: 1

   * - Corner (nominal at ss and ff)
     - Long: words to trained; CTLE, tap 1, tap 2, thr
     - Short: words to trained; CTLE, tap 1, tap 2, thr
     - Long: margin, UI (model)
     - Short: margin, UI (model)
     - Long: bit errors, eye mV (transistors)
   * - tt
     - 69,671; 11, 8, 6, 9
     - 66,087; 0, 14, 4, 13
     - 0.271
     - 0.417
     - 0, 265.3
   * - ss
     - 67,111; 7, 12, 9, 10
     - 66,066; 0, 13, 4, 15
     - 0.233
     - 0.415
     - 0, 227.6
   * - ff
     - 67,111; 7, 16, 11, 8
     - 66,087; 0, 14, 4, 11
     - 0.207
     - 0.417
     - 0, 196.4

The timing margins are estimates of the model: peak-distortion analysis of the pulse response at the trained
CTLE code with the trained tap weights held while only the phase moves, with Q = 7.03 for 1e-12, 2 ps rms
jitter, 1 mV rms noise, the residual-offset limit of 12 mV (the slicer bench measures at most 0.69 mV over 20
samples at tt, so this is conservative) and the 2% duty-error limit applied as the full spacing between even and
odd samples. The eye centre is the phase farthest from both edges of that eye; the margin is taken at the
phase of the interpolator code nearest it, and the margin at the centre itself is printed beside it.

The plots below are written by ``make plots`` from the lane_long and lane_short runs at tt of the CI run
named above (``python -m abateslicer.plots``).

.. figure:: img/eye_long_tt.png

   Differential slicer input of both halves on the long channel at tt (transistors, dfe_half extracted),
   folded on two UI around each half's sampling instant. The dip just after the sampling instant is the
   StrongARM's kickback, and the DFE taps switch between samples.

.. figure:: img/eye_short_tt.png

   The same on the short channel at tt. The levels stop growing after three equal bits, which the linear model
   does not show (see the open items).

.. figure:: img/margin_long_tt.png

   Worst-case half opening of the long channel's model against phase at tt with the trained codes held, and
   the threshold of offset and Q times the noise for 1e-12, centred on the eye centre, with the margin there;
   the lane samples at the interpolator code nearest the centre (placing the sample).

.. figure:: img/margin_short_tt.png

   The same for the short channel.

.. figure:: img/training_long_tt.png

   Codes that rx_ctrl drives while it trains in Icarus on the long channel's model at tt, from the first
   calibration to trained, with its states marked. The common-mode wait before them is not shown.

.. figure:: img/training_short_tt.png

   The same on the short channel's model.

Error threshold
~~~~~~~~~~~~~~~

The blocks bench ramps the error slicer's differential input slowly around the summer's output common mode, with
the trims at 0, and takes the threshold at each of five thr codes as the input at the first decision of one
(bench threshold, the slicer cell of circuits/). dlev is the threshold at the thr code less that at code 0,
interpolated between these codes. Figures of .ci/run on a clean clone of 24a5380 (2026-12-24, schematic), which
that of 6ed58e9 (2026-12-25) read to the digit:

.. list-table::
   :header-rows: 1

   * - thr code
     - tt, mV
     - ss, mV
     - ff, mV
   * - 0
     - -0.5
     - -0.8
     - 0.2
   * - 8
     - 146.2
     - 134.7
     - 160.4
   * - 16
     - 288.0
     - 264.7
     - 313.0
   * - 24
     - 401.5
     - 375.0
     - 431.2
   * - 31
     - 472.2
     - 443.0
     - 502.0

The step is 16.3 to 20.0 mV a code up to code 16 over the three corners, 13.8 to 14.8 mV from 16 to 24 and 9.7
to 10.1 mV from 24 to 31.

Operation over the range
------------------------

The runs of this section and of the three after it (crossed corners, temperature after training and retiming
under mismatch) were made before the CDR clock path, with the bench clock
placed at the eye centre less the clock path delay; they name their revisions and were not repeated on
d98e939.

The sign-off corners put the supply and temperature ends together with the process ends. ``make range`` runs
lane_long with tt devices at the four crossings of supply and temperature, and at 45% and 55% bench clock duty
(1.20 V, 25 C). At each point the block runs, the model, the training in Icarus and the transistor lane (dfe_half
extracted) all run at that point, and the clock path's block run uses the same input duty, because the
corrected clock's edges move with it. The figures come from ``make range`` on 4a7f008 (2026-12-21), outside CI
(one ``signoff sim signoff/abateslicer.toml lane_long --corner tt --at ...`` a point). Every point ended trained
and met every row that lane_long feeds, latch_excursion among them.

.. list-table::
   :header-rows: 1

   * - Point (tt devices)
     - 1.14 V, -40 C
     - 1.14 V, 125 C
     - 1.26 V, -40 C
     - 1.26 V, 125 C
     - duty 45%
     - duty 55%
   * - Bit errors of 256 compared (transistors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Eye at the slicer input, mV (transistors)
     - 230.6
     - 169.6
     - 281.0
     - 171.4
     - 267.1
     - 267.1
   * - Timing margin at an estimated 1e-12, UI (model)
     - 0.239
     - 0.180
     - 0.270
     - 0.188
     - 0.275
     - 0.275
   * - Energy, pJ/bit (transistors)
     - 5.44
     - 5.98
     - 6.64
     - 7.19
     - 6.22
     - 6.22
   * - Word capture setup / hold, ps (transistors)
     - 3234 / 3037
     - 3241 / 3028
     - 3232 / 3064
     - 3237 / 3052
     - 3238 / 3045
     - 3238 / 3045
   * - div2 setup / hold, ps (transistors)
     - 602 / 688
     - 540 / 692
     - 642 / 712
     - 583 / 711
     - 599 / 701
     - 599 / 702
   * - Latch node excursion beyond the rails, mV (transistors)
     - 38.4
     - 38.6
     - 40.7
     - 42.0
     - 40.2
     - 40.1
   * - Clock path delay, ps (clock block run)
     - 577
     - 576
     - 547
     - 556
     - 523
     - 603
   * - Trained CTLE, tap 1, tap 2, thr
     - 8, 14, 10, 9
     - 5, 15, 10, 7
     - 10, 10, 7, 10
     - 5, 16, 10, 7
     - 11, 8, 6, 9
     - 11, 8, 6, 9
   * - Words to trained
     - 67,644
     - 66,108
     - 68,647
     - 66,087
     - 69,671
     - 69,671

The lane places its bench clock from the clock path delay of its own point, so across 45% to 55% input duty the
slicers still sample within 2 ps of the eye centre. The model's margin holds the 2% duty budget whatever the
bench duty, so it reads the same at both duties. A lane deck of an earlier revision stopped with "timestep too
small" at 1.14 V and 125 C. ``make timestep`` on 2d3cdf7 ran lane_long and lane_short there at 45, 47.5, 50, 52.5
and 55% bench clock duty (dfe_half extracted, outside CI, 2026-12-21): all ten ran to the end with 0 errors,
eyes of 169.6 mV (long) and 373.5 mV (short) at every duty, and 1.86 to 2.22 CPU s a bit with the ten side by
side on eight cores. The cause of the first stop is not found; no deck, option or circuit was changed for it.

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` runs the block benches (ctle, slicer, dcc, retime, qgen, pi, taps, blocks), the tap-1 bench and lane_long once
at the crossings of the ranges that the locked corners leave out: ss devices at -40 C at 1.14 and 1.26 V, ff
devices at 1.14 V and 125 C, ss devices with bcs passives and ff devices with wcs passives at their corners'
supply and temperature. All runs are nominal (no mismatch) and outside CI, on 2026-12-21 unless named: the
ctle, slicer, blocks and tap-1 benches on the design of 92335eb (``make crossed-ctle`` and the others, which run
the same cells as now), dcc on 45998ea (``signoff sim signoff/crossed/abateslicer.toml dcc --corner
ss_cold,ss_cold_1v26,ff_hot,ss_bcs,ff_wcs --samples 0 -j 8``, the command of ``make crossed-dcc`` with eight
runs at once, 2026-12-24, rx_lane's clock path from en as in the dcc bench), retime with ``make
crossed-retime`` on 2d3cdf7, taps with ``make crossed-taps`` on f1000b4,
and lane_long on a705112 with ``signoff
sim signoff/crossed/abateslicer.toml lane_long --corner ss_cold,ss_cold_1v26,ff_hot,ss_bcs,ff_wcs --samples 0
-j 5`` (the target's command with five runs at once). dfe_half is extracted in the tap-1 bench, dcc, blocks
and lane_long. Every row of the project's own holds at every crossing but pi_step_max and pi_step_min at ss devices
and -40 C (below), and the lane carries PRBS7 without an error at each. qgen's crossings are given under Clock
path. One specification row misses there, marked "miss": the long channel's model margin at ff devices,
1.14 V and 125 C is 0.140 UI against 0.15, where the earlier crossed run, before the summer, slicer and CTLE changes that mended the other crossings (among them 13% less CTLE gain), gave 0.224;
rx_ctrl trained the CTLE to code 4 there, and the item stands in the open items.

The interpolator sweep at the crossings (``signoff sim signoff/crossed/abateslicer.toml pi --corner
ss_cold,ss_cold_1v26,ff_hot,ss_bcs,ff_wcs --samples 0 -j 5`` on 45998ea, the command of ``make crossed-pi`` with
five runs at once, 2026-12-24, schematic) loads every code at every crossing. At ss devices and -40 C the code after a
carry into bit 3 of the blend reads early and the next one late (55 to 56 and 56 to 57 at 1.14 V, with 0.80%
duty error at code 56), and pi_step_max and pi_step_min miss at 1.14 V, pi_step_min at 1.26 V (93 to 94). There the
interpolator output's rising crossing steps evenly, 11.5 to 12.5 ps over codes 52 to 60, but its duty moves
about 3.5 ps a code (0.4 ps at tt), and the dcc's delay after it alternates by up to 10 ps from code to code
(development deck of 47f334f). The item stands in the open items, with
the changes tried (design notes).

.. list-table::
   :header-rows: 1

   * - Interpolator row (limit)
     - ss, 1.14 V, -40 C
     - ss, 1.26 V, -40 C
     - ff, 1.14 V, 125 C
     - ss devices, bcs passives
     - ff devices, wcs passives
   * - pi_step_max, ps (at most 18.75)
     - 21.66 (miss)
     - 18.25
     - 15.12
     - 16.14
     - 15.49
   * - pi_step_min, ps (at least 6.25)
     - 4.85 (miss)
     - 6.21 (miss)
     - 7.92
     - 8.37
     - 7.84
   * - pi_monotonic (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pi_inl, ps (at most 25)
     - 12.04
     - 12.57
     - 15.46
     - 13.76
     - 11.09
   * - pi_duty, % (at most 2)
     - 0.80
     - 0.53
     - 0.20
     - 0.37
     - 0.30

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, 1.14 V, -40 C
     - ss, 1.26 V, -40 C
     - ff, 1.14 V, 125 C
     - ss devices, bcs passives
     - ff devices, wcs passives
   * - ctle_peaking_top, dB (at least 6)
     - 9.3
     - 9.61
     - 7.71
     - 7.45
     - 9.81
   * - ctle_peaking_bottom, dB (at most 1)
     - 0.263
     - 0.279
     - 0.117
     - 0.114
     - 0.256
   * - ctle_saturation_top, mV (at least 0)
     - 42.9
     - 112
     - 90.2
     - 69.9
     - 177
   * - ctle_saturation_bottom, mV (at least 0)
     - 72.6
     - 137
     - 68.6
     - 95.1
     - 175
   * - trim_range, mV (at least 40)
     - 41.5
     - 41.5
     - 56.4
     - 49.5
     - 59.4
   * - duty_error_corners, % (at most 2, worst of 45, 50, 55% in)
     - 0.101
     - 0.0979
     - 0.102
     - 0.12
     - 0.0642
   * - dcc_settling, ns (at most 40, worst of 45 and 55% in)
     - 21.9
     - 20.6
     - 14.3
     - 19.9
     - 16.5
   * - tap1_loop, ps (at most 650, dfe_half extracted)
     - 433.6
     - 364.8
     - 316
     - 427.2
     - 293.9
   * - retime_margin_corners, ps (at least 45)
     - 96.15
     - 74.78
     - 71.89
     - 97.79
     - 58.87
   * - latch_excursion_retime, mV (at most 50)
     - 37.41
     - 39.21
     - 39.07
     - 33.28
     - 41.96
   * - margin_long, UI (at least 0.15, model)
     - 0.235
     - 0.257
     - 0.14, miss
     - 0.241
     - 0.263
   * - margin_short, UI (at least 0.15, model)
     - 0.421
     - 0.423
     - 0.419
     - 0.417
     - 0.424
   * - summer_headroom, V (at least 0.84)
     - 0.88
     - 0.974
     - 0.866
     - 0.901
     - 0.924
   * - summer_tail_saturation, mV (at least 0)
     - 217.8
     - 300.9
     - 235.7
     - 187.8
     - 336.2
   * - summer_pair_saturation, mV (at least 0)
     - 191.3
     - 177.3
     - 42.03
     - 160.1
     - 51.47
   * - summer_dac_saturation, mV (at least 0)
     - 186.8
     - 282.4
     - 229.2
     - 147.3
     - 357.3
   * - tap1_polarity, mV (at least 0)
     - 159.7
     - 175
     - 156.8
     - 143
     - 196.6
   * - tap2_polarity, mV (at least 0)
     - 60.14
     - 65.67
     - 61.51
     - 54.85
     - 76.82
   * - thr_headroom (at least 1.2)
     - 1.572
     - 1.62
     - 1.889
     - 1.576
     - 1.924
   * - prbs_long, bit errors of 256 (at most 0, transistors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - eye at the slicer input, mV (eye_long_ss: at least 60 at ss)
     - 256.8
     - 302.8
     - 132.7
     - 177.6
     - 315.2
   * - model_eye_agreement, % (at most 20)
     - 0.22
     - 0.12
     - 2.8
     - 0.27
     - 0.023
   * - energy, pJ/bit (at most 25)
     - 4.95
     - 6.1
     - 6.49
     - 5.57
     - 7.16
   * - word_capture_setup, ps (at least 1000)
     - 3237
     - 3237
     - 3231
     - 3251
     - 3226
   * - word_capture_hold, ps (at least 1000)
     - 3002
     - 3036
     - 3067
     - 2987
     - 3092
   * - demux_div2_setup, ps (at least 150)
     - 536.3
     - 599.6
     - 589
     - 468
     - 663.9
   * - demux_div2_hold, ps (at least 150)
     - 663.5
     - 693.6
     - 713.4
     - 664.6
     - 728.4
   * - latch_excursion, mV (at most 50)
     - 40.9
     - 43.3
     - 39.9
     - 35.7
     - 43.5


Before the summer, slicer, CTLE and demux were changed, three crossings missed: summer_dac_saturation -26.5 mV
and thr_headroom 1.147 at ss, 1.14 V, -40 C, thr_headroom 1.183 with bcs passives, and the CTLE input pair at
-11.2 and -35.7 mV of vds - vdsat at ff, 1.14 V, 125 C (the earlier crossed runs); the design notes give each cause and
fix.

Temperature after training
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drift`` trains at one end of the temperature range and runs the lane at the other, with tt devices at
1.20 V: the blocks, the model and the training run at the training temperature and place the codes, the
sampling phase and the bench clock, and the transistor lane (dfe_half extracted) then runs at the other
temperature with those codes held. Runs of a705112 on 2026-12-21, outside CI. The model's figures are those of
the training temperature, so its eye differs from the transistors' by the drift itself (31.5% and 25.6%), not
by the model's error.

.. list-table::
   :header-rows: 1

   * - Trained at, run at (tt, 1.20 V)
     - -40 C, 125 C
     - 125 C, -40 C
   * - Bit errors of 256 compared (transistors)
     - 0
     - 0
   * - Eye at the slicer input, mV (transistors)
     - 191.8
     - 234.5
   * - Timing margin at an estimated 1e-12 at the training temperature, UI (model)
     - 0.257
     - 0.204
   * - Trained CTLE, tap 1, tap 2, thr
     - 9, 12, 9, 10
     - 6, 14, 10, 7
   * - Energy, pJ/bit (transistors)
     - 6.54
     - 6.06
   * - Word capture setup / hold, ps (transistors)
     - 3239 / 3041
     - 3234 / 3051
   * - div2 setup / hold, ps (transistors)
     - 564 / 703
     - 624 / 701
   * - Latch node excursion beyond the rails, mV (transistors)
     - 38.0
     - 39.1

Retiming under mismatch
-----------------------

The retime bench runs the four demux4 blocks and clkdiv of the lane on an ideal 625 MHz clock with 80 ps
edges, fed by four schematic slicers that decide a repeated piece of PRBS7 at 130 and 220 mV, with the lane's
loads. Each latch is judged on both of its clock devices at vdd/2: setup, hold, and the race, which is the hold
of a slave whose master opens on the same edge. The figures are in ps (setup / hold / race), the smallest of
each stage's latches, all on the schematic. tt comes from the CI run of 4a7f008 (the row ``retime_margin``, 20 mismatch samples, and
``retime_margin_corners``, nominal), ss and ff from ``make retime-mismatch`` on 4a7f008, outside CI (20 samples
and nominal at each), both on 2026-12-21. The row ``latch_excursion_retime`` holds every latch node of demux4
and clkdiv within 50 mV of the rails. The design notes give the reasoning for the 45 ps floor.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt, nominal
     - tt, worst of 20 samples
     - ss, nominal
     - ss, worst of 20 samples
     - ff, nominal
     - ff, worst of 20 samples
   * - retime (slicer to retiming latches)
     - 458 / 73 / 167
     - 440 / 70 / 157
     - 274 / 98 / 227
     - 236 / 93 / 214
     - 556 / 59 / 126
     - 540 / 55 / 119
   * - first 1:2 (div2)
     - 505 / 576 / 92
     - 484 / 570 / 86
     - 315 / 486 / 127
     - 285 / 476 / 119
     - 588 / 640 / 66
     - 569 / 638 / 63
   * - second 1:2 (div4)
     - 1527 / 1320 / 103
     - 1503 / 1306 / 97
     - 1453 / 1223 / 150
     - 1417 / 1203 / 140
     - 1543 / 1403 / 73
     - 1529 / 1393 / 68
   * - outputs at both word_clk edges
     - 3239 / 3045
     - 3213 / 3025
     - 3252 / 2987
     - 3215 / 2957
     - 3227 / 3092
     - 3208 / 3078
   * - clkdiv divide by 2
     - 627 / 156 / 124
     - 615 / 153 / 116
     - 545 / 214 / 189
     - 523 / 211 / 175
     - 669 / 120 / 91
     - 657 / 117 / 85
   * - clkdiv divide by 4
     - 1412 / 144 / 129
     - 1402 / 130 / 120
     - 1317 / 198 / 206
     - 1294 / 179 / 189
     - 1458 / 107 / 94
     - 1445 / 98 / 88
   * - clkdiv word clock
     - 3042 / 165 / 129
     - 3029 / 151 / 121
     - 2969 / 232 / 205
     - 2946 / 212 / 191
     - 3081 / 115 / 95
     - 3072 / 105 / 90
   * - smallest (rows retime_margin, retime_margin_corners)
     - 73.2
     - 69.7
     - 98.0
     - 93.4
     - 58.8
     - 54.6
   * - latch node excursion beyond the rails, mV (row latch_excursion_retime)
     - 36.8
     - 41.8
     - 33.3
     - 38.7
     - 42.0
     - 46.4

Every figure under the plan's 150 ps is a race between two transitions of one clock edge, which track over
the corners. Each master of demux4 opens on clocks delayed two small inverters after its slave closes, which
holds the first 1:2 setup at ss to 285 ps over 20 samples (127.5 ps before the masters were delayed) while the
first 1:2 race at ff stays at 63 ps or more over 20 samples.

Routed logic
------------

rx_ctrl goes through the stock OpenROAD flow (ORFS, platform ihp-sg13g2) from its RTL by ``flow/run.sh``, which
builds it anew in the bench's own folder at every call; the bench flow is the first that signoff starts, beside
the lanes, and prints the wall and CPU time of its build. Global routing leaves 60% of Metal2's capacity, 40% of Metal3's and 20% above unused, which keeps
detailed routing off the crowded Metal2 (see the design notes). The flow repairs timing at the platform's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners, and the script then times the routed design with OpenSTA at
each corner alone, with the flow's extracted parasitics, a propagated clock and a 5% derate on cell delays both
ways. The SDC (``flow/rx_ctrl.sdc``) clocks word_clk at 12.8 ns and takes the demux outputs' input delays from
the lane: against each edge of word_clk, at most 3.174 ns and at least 2.987 ns, from the latest and earliest
demux output transitions of lane_long over tt, ss and ff (word_setup_ps 3226 at ff and word_hold_ps 2987 at ss,
CI run of 5341231; the demux's delayed clocks moved them from 3155 and 3130 at ss). The
register port, the codes and the other outputs get half the period outside the block, and rst_ni is a false
path into its synchroniser.

.. list-table::
   :header-rows: 1

   * - Routed rx_ctrl
     - Slow
     - Fast
   * - Setup slack, ns (5% derate)
     - 2.562
     - 3.513
   * - Hold slack, ns (5% derate)
     - 0.285
     - 0.100
   * - Detailed-route violations
     - 0
     -
   * - Standard cells, fill excluded
     - 6186
     -
   * - Cell area, um2
     - 93,425
     -

Figures of the bench flow in the CI runs of f1000b4 and 3016759 (2026-12-21), where the build took 1322 and 1118 s
and 1570 and 1350 CPU s on two cores beside the sign-off runs; ``make flow`` on the same sources, outside CI, gave the same figures (958 s
and 1679 CPU s beside two lane runs). In the CI runs of 4a7f008 and 5341231, with the earlier demux window in
the SDC, the build took 1201 and 1481 s and 1455 and 1754 CPU s (2093 CPU s in the CI run of 1f66f74, before the
routing adjustment). Two clean runs in different folders gave
identical databases at every stage (an earlier revision of the flow).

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
     - 112, 31 ports
   * - DRC errors (the kit's KLayout deck, antenna and density rules not run)
     - 0
   * - Wiring capacitance of the whole block (extracted, capacitance only)
     - 639.9 fF

Figures from ``signoff run signoff/dfe_half.toml`` in the CI run of 4a7f008 (2026-12-21). The summer's dump
switches, now driven by a minimum inverter in each DAC slice, and the slicer's wider threshold legs are in this
drawing; the vref generator and its capacitor are gone.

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
     - 11.79
     - qn
     - 11.63
   * - outp
     - 22.58
     - outn
     - 22.91
   * - tap-1 tail (xsum_t1)
     - 9.55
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
   * - dfe_half extracted (``signoff run signoff/dfe_half.toml``, CI run of 4a7f008)
     - 342
     - 440
     - 277
   * - Schematic (``signoff sim signoff/dfe_half.toml tap1 --schematic`` on 5341231, same day, outside CI)
     - 280
     - 359
     - 227

Magic writes the extraction finger by finger. ``make extract`` joins equal fingers between the same nets into
one device with m (``python -m abateslicer.extracted merge``), which simulates as the fingers do and about seven
times faster, and the configurations simulate that netlist.

.. figure:: img/dfe_half_layout.png

   The drawn dfe_half, summer above and slicer below, in the kit's layer colours (written by ``make
   layout-plot`` from the GDS that ``layout/dfe_half.py`` writes).

Supply
------

The lane draws 11.05 mW at tt with the clock path, 8.84 pJ/bit over 800 ps a bit (lane_long at tt, long
channel, trained codes; transistors, dfe_half extracted). The split by block comes from ``make power``, which
runs the lane deck of that run again on the same stimulus with a zero-volt source in each block's supply and
averages each over the 256 counted bits. The blocks add up to the whole supply less the 50 uA reference
current. In .ci/run on a clean clone of 6f9b1ef the energy row read 9.40 pJ/bit at tt (9.20 in that of 7325a0c):
the interpolators' code path for the reflected blend and the lane deck's 10 Mohm shunts (design notes), whose
current the supply carries, came in since; ``make power`` has not been run on that revision.

.. list-table::
   :header-rows: 1

   * - Block (instance in rx_lane)
     - Power at tt, uW
   * - rx_term (term), common-mode divider
     - 435
   * - ctle
     - 2279
   * - dfe_half, even and odd (summer and data slicer each)
     - 1398 and 1399
   * - error slicers, even and odd
     - 128 and 128
   * - edge slicers, even and odd
     - 135 and 135
   * - demux4 of the data slicers, even and odd
     - 23 and 23
   * - demux4 of the error slicers, even and odd
     - 11 and 10
   * - demux4 of the edge slicers, even and odd
     - 20 and 19
   * - qgen
     - 507
   * - interpolators, data and edge
     - 466 and 465
   * - dcc of the data clock and of the edge clock
     - 1244 and 1108
   * - clkdiv
     - 61
   * - bias
     - 991
   * - reference current (bench source from vdd)
     - 60
   * - Whole supply
     - 11045

Figures of ``make power`` on the lane_long run at tt of the CI run of 738c88d (2026-12-21), outside CI; that
commit's circuits are those of d98e939, and the lane's energy row of both runs is 8.84 pJ/bit. Before the CDR
clock path the lane drew 7.77 mW (6.22 pJ/bit); qgen, the two interpolators, the second dcc, the edge slicers
and their demux add 2.86 mW, and the bias cell's six new mirrors 0.40 mW. The plan's estimate for the CDR
blocks was 3.2 mW (qgen 0.6, two interpolators 1.0, second dcc 1.2, edge slicers and demux 0.4). The logic's
power is not included.

Simulation cost
---------------

rx_lane holds 2018 MOS devices with dfe_half extracted. The CDR clock path brought 634 (qgen 82, two
interpolators of 110, a second dcc of 54, two edge slicers of 44 and two demux4 of 92, and six bias mirrors),
the interpolators' code path (capture latches, decoder, blend latches for both sides of each bit and their
clocks) 482 more, and the start of each dcc's loop on its own clock (24 each), the half-period latches' set
pulses (24 an interpolator) and qgen's preset (2) 98 more, so each interpolator now holds 375, each dcc 78
and qgen 84.
The lane transient runs 370 bits (90 ns of settling, 256 counted bits and 12 ns for the last of them to reach
the logic) at a 15 ps largest step, on ngspice's sparse solver: up to e457117 it took 20 ps, at which lane_long at
ss stopped once the interpolators had their tail capacitors (design notes). A 40 ps step, which the CI runs of d98e939 and d3ac8da used,
lets the trapezoidal rule ring on the ESD diodes' internal nodes until newton stops (design notes): the
code-stepping lane stopped at 82.2 ns, and with that ringing damped by xmu 0.48 lane_long at ff stopped at
228.6 ns in the CI run of 4f444b6. On lane_long at tt of 10c38ca, before the clock path, 40 ps had moved no
figure by more than 2.3 mV (the latch excursion) or 2.0 ps (the sampling phases) against 20 ps and taken 20%
less CPU (37.7 against 52.6 time points and 158 against 196 Newton iterations a bit). KLU took a tenth off the
ff deck of 4f444b6 at 20 ps (1558 against 1726 CPU s), but its operating point failed at ss (design notes). The
lane deck keeps only the nodes that it writes: on the first 30 ns of the ss deck that took 84.9 CPU s against
88.8 with every node kept, run side by side on 2026-12-22, with byte-identical waveform files. lane_long at ss
alone on that day (signoff sim, sparse, 20 ps, every node kept) took 1158 CPU s: 212 for its block decks, 25
for the training, 106 for the placement and about 815 for the transient of 19,775 time points, 2.2 CPU s a bit.

.. list-table::
   :header-rows: 1

   * - CPU s a bit
     - lane_long tt
     - lane_long ss
     - lane_long ff
     - lane_short tt
   * - CI run of d98e939 (1438 devices, 40 ps)
     - 2.28
     - 1.98
     - 2.45
     - 2.14
   * - CI run of 3016759 (804 devices, 20 ps)
     - 2.37
     - 2.39
     - 2.64
     - 2.08
   * - CI run of f1000b4
     - 2.61
     - 2.52
     - 2.89
     - 2.28
   * - CI run of 5341231
     - 2.81
     - 2.83
     - 3.08
     - 2.44
   * - CI run of 4a7f008
     - 2.52
     - 2.59
     - 2.90
     - 2.21
   * - CI run of 6f9b1ef (1920 devices, 15 ps, 10 Mohm shunts)
     - 3.06
     - 2.97
     - 3.27
     - 2.75
   * - CI run of b2e5e42 (2018 devices, 15 ps)
     - 5.27
     - 4.89
     - 5.71
     - 4.69

In the CI run of d98e939 the lanes took 43.1, 37.2, 46.0 and 46.0 time points and 192, 157, 219 and 201 Newton
iterations a bit, and 11.9, 12.6, 11.2 and 10.6 ms an iteration. The lane alone is given with the
code-stepping run below.

Up to d3ac8da and in c85997e, a deck or training that the lanes, blocks and pi benches of one sign-off run
needed alike ran once and was copied to the others, and the ORFS build of rx_ctrl started beside the sign-off
runs and was reused while its inputs' hash held. Since 7fa3950 every bench simulates, trains and builds what it
reports in its own folder: each lane and blocks bench runs its own block decks at once (pulse responses, taps,
thresholds, transfer and the interpolator's code 0) and then sweeps only the codes around its samples, the pi
bench sweeps the 128 codes in three decks of 382 ns side by side (one deck of 894 ns from 7fa3950 to
b2e5e42, two decks in 24a5380, three since adcff28; at a 15 ps largest step since b3cdcb5, each code held four
periods since 885ce94), and the flow bench builds rx_ctrl anew. Since 8ad94bc the slicer bench's threshold searches halve
windows that its trim search bounds (16 mV either side of zero for the raw threshold, 4 mV below and above zero
at the two codes around the flip, 128 mV above and below zero at the two ends of the range), on the 0.125 mV
grid of the 11 halvings of 256 mV that they replace, and run those 11 halvings where a result touches its
window's edge; each run ends at 3.0 ns, 0.2 ns after the second decision's clock falls, where it
ran to 3.6 ns. That is 45 runs a sample where there were 62, 56 where a search falls back, and the 63 runs at
tt, ss and ff (nominal and 20 samples each) gave the same five figures, to the digit, as before; the tt bench
took 399 CPU s against 642 (beside other runs, 2026-12-22). ``.ci/run`` on a clean clone took:

.. list-table::
   :header-rows: 1

   * - CI run
     - Wall, s
     - CPU, s (user and system of .ci/run and its children)
     - Rows of the lane's configuration, s
     - Planted faults, s
   * - 1f66f74
     - 3223
     - not recorded
     - 2230
     - 726
   * - 4a7f008
     - 2001
     - 13,795
     - 1466
     - 487
   * - 5341231
     - 1881
     - 14,035
     - 1744
     - 95
   * - f1000b4
     - 1698
     - 12,730
     - 1568
     - 78
   * - 3016759
     - 1503
     - 11,233
     - 1391
     - 75
   * - d98e939 (the CDR clock path; beside ``make power`` and ``make lane-stepped`` for part of its run)
     - 1999
     - 10,056
     - 1552
     - 423
   * - d3ac8da (the same circuits and benches, alone on the machine)
     - 1729
     - 9244
     - 1333
     - 373
   * - b3cdcb5 (the project's CI; benches that share nothing, lanes on KLU; failed its rows)
     - 2961
     - 18,200
     - not recorded
     - 631
   * - 8ad94bc (on this machine, alone; sparse solver, slicer windows)
     - 1958
     - 11,172
     - 1458
     - 473
   * - d1fac44 (the same benches as 8ad94bc, on this machine an hour later)
     - 2370
     - 13,536
     - 1722
     - 618
   * - 7325a0c (the interpolators' code latches, 418 more devices, each code of the pi sweep held four periods)
     - 3038
     - 14,693
     - 1860
     - 1156
   * - b2e5e42 (the dcc bench on rx_lane whole from a supply ramp, 49 runs; 2018 devices)
     - 8069
     - 49,619
     - 5860
     - 2182
   * - 24a5380 (the dcc bench's ramp at 100 ps handed to the run from en, 10 ns of settled duty; the pi sweep in
       two decks)
     - 6392
     - 42,400
     - 4554
     - 1815
   * - 6ed58e9 (the pi sweep in three decks; on this machine, alone)
     - 5751
     - 39,784
     - 4253
     - 1462

The run of d98e939 is within the 200 CPU minutes (168) and 199 s over the 30 minutes aimed for; the run of
d3ac8da, with nothing else on the machine, took 1729 s and 154 CPU minutes, within both. In the run of
the same circuits at 738c88d, which stopped on the quadrant swap's row before its pending entry existed (1877
s, CPU time not recorded), the lane transients started about 11 minutes in, after the interpolator sweep
(two parts of 437 ns at a 10 ps largest step beside the pulse decks), and lane_long at ff, the slowest, takes
about 15 minutes (2.45 CPU s a bit over 370 bits). The planted faults take 423 s against 75 s before, because
the quadrant swap's row needs the sweep at every corner.

The run of 8ad94bc, the first in which no bench shares a result, is within the 200 CPU minutes (186) and 158 s
over the 30 minutes aimed for; the run of d1fac44, whose benches are the same, took 2370 s and 226 CPU minutes,
over both, with each lane a fifth dearer (1410 to 1588 CPU s), so the budget holds on this machine only on a
good hour (pending as ``ci_time``). In the run of 8ad94bc the lanes ran from the start beside the flow, blocks
and pi benches and took 1338 to 1456 s each, of which 1052 to 1161 s were the transient; the planted faults ran
after the rows. The project CI's run of b3cdcb5 spent 18,200 CPU s on nearly the same benches; which of its
benches took the difference is not known here.

The run of b2e5e42 took 8069 s and 827 CPU minutes, over CI's limit of 120 minutes as well as both aims
(pending as ``ci_time``); the run of 45998ea, with the same benches, had taken 6420 s and 40,916 CPU s. The dcc
bench runs rx_lane whole for 100 ns at a 15 ps largest step, 49 times (the 40 mismatch samples of duty_error,
and 45, 50 and 55% at each corner), and took 22,324 CPU s, 45% of the run. The lanes took 18.3 to 20.5 ms a
Newton iteration against 10.8 to 12.2 in the run of 6f9b1ef with 5% fewer devices, beside the dcc bench's
runs. The planted faults ran after the rows for 2182 s, the detector swap's nine runs of the dcc bench two at a
time. The project CI stopped its run of b2e5e42 at its 7200 s.

The run of 24a5380 took 6392 s and 707 CPU minutes, within CI's limit of 120 minutes on this machine but over
both aims (pending as ``ci_time``). The dcc bench's 49 runs took 14,811 CPU s (268 to 338 each, against 402 to
528): the ramp, 49 to 76 CPU s of each, runs with en low to 1 ns before en at a 100 ps largest step, and the run from
en covers 50 ns at 15 ps. The pi bench's two decks side by side took 1155 to 1309 CPU s a corner, but its runs
started last of the rows, at 3420 to 3730 s, and ended them at 4554 s, 350 s after every other run; on the
tree after that run it sweeps three decks of 382 ns, which signoff sim ran at tt, ss and ff in 621 to 642 s
with three runs at once (outside CI). The planted faults ran after the rows for 1815 s, the detector swap's nine
runs of the dcc bench (331 to 411 CPU s each) two at a time, beside the quadrant swap's three sweeps.

The run of 6ed58e9, whose benches and circuits are those of adcff28, took 5751 s and 663 CPU minutes, again
within CI's limit of 120 minutes on this machine but over both aims. The pi bench's three decks side by side
took 1075 to 1139 CPU s and 622 to 759 s a corner. The planted faults ran after the rows for 1462 s, the
detector swap's nine runs of the dcc bench (272 to 310 CPU s each) two at a time.

Each command bench of the run of 6ed58e9 printed its own cost:

.. bench cost: generated by make results from the run's command logs, do not edit

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU, s
     - CPU a run, s
     - Longest wall a run, s
   * - ``abateslicer/faults/dcc_detector_swap/run/spec/dcc``
     - 9
     - 2618
     - 272 to 310
     - 310
   * - ``abateslicer/faults/pi_quadrant_swap/run/spec/pi``
     - 3
     - 3491
     - 1087 to 1295
     - 438
   * - ``abateslicer/faults/rx_ctrl_tap1_update/run/spec/logic``
     - 1
     - 56
     - 56
     - -
   * - ``abateslicer/faults/summer_tap1_polarity/run/spec/taps``
     - 3
     - 40
     - 11 to 16
     - 19
   * - ``abateslicer/spec/blocks``
     - 3
     - 2956
     - 969 to 1001
     - 561
   * - ``abateslicer/spec/dcc``
     - 49
     - 13878
     - 252 to 349
     - 658
   * - ``abateslicer/spec/flow``
     - 1
     - 939
     - 939
     - 873
   * - ``abateslicer/spec/lane_long``
     - 3
     - 7852
     - 2541 to 2713
     - 2562
   * - ``abateslicer/spec/lane_short``
     - 1
     - 2393
     - 2393
     - 2304
   * - ``abateslicer/spec/logic``
     - 1
     - 72
     - 72
     - -
   * - ``abateslicer/spec/pi``
     - 3
     - 3314
     - 1075 to 1139
     - 759
   * - ``abateslicer/spec/taps``
     - 3
     - 37
     - 10 to 14
     - 20
   * - ``dfe_half/spec/tap1``
     - 3
     - 171
     - 56 to 58
     - 185
   * - everything else: deck benches, their planted faults, unit tests, extraction, signoff
     - -
     - 1968
     - -
     - -
   * - the whole CI run
     - -
     - 39784
     - -
     - -

.. end of bench cost

Open items
----------

What the design does not meet yet stands in ``signoff/pending``, which ``.ci/run`` prints at its end. The list
below is that file at this revision.

.. open items: generated by make results from signoff/pending, do not edit

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - ``ctle_dead_zone``
     - the sign-sign statistic of cursor 3 does not scale with its size, so one dead zone separates the channels thinly: at the reset value 2304 the short channel trained to CTLE code 3 at tt before the layout and to code 0 at tt, ss and ff in the CI run of f1000b4 (0, 1 and 0 in that of 1f66f74; the logic bench holds it to at most 3), while 2816 stopped the long channel at code 2 with 0.132 UI of model margin (logic bench, scratch copy); CTLE adaptation needs a statistic that weighs cursor 3 against the main cursor
   * - ``lane_cpu_budget``
     - lane_long costs 4.53, 4.38 and 4.79 CPU s a bit at tt, ss and ff and lane_short 4.14 at tt over the 370 bits of its transient (244 to 278 Newton iterations a bit at 16.1 to 17.9 ms each) in .ci/run on a clean clone of 6ed58e9 on this machine (4.91, 4.62, 5.41 and 4.51 at 17.6 to 19.4 ms in that of 24a5380), with 2018 MOS devices, against 3.06, 2.97, 3.27 and 2.75 (10.8 to 12.2 ms an iteration) with 1920 in that of 6f9b1ef, and the 2 planned for 800 devices; the lanes run at a 15 ps largest step on the sparse solver: at 40 ps the trapezoidal rule rings on the ESD diodes' 0.2 ps nodes until newton stops, and at 20 ps lane_long at ss stopped on the interpolators' tail capacitors (design notes); at ss the clock path's phase settles within 1 ps only after about 88 ns, so the 90 ns of settling stay
   * - ``ci_time``
     - .ci/run on a clean clone of 6ed58e9 on this machine took 5751 s and 39,784 CPU s, within CI's limit of 120 minutes but over the 30 minutes aimed for and the 200 CPU minutes (12,000 CPU s); the rows took 4253 s and the planted faults 1462 s after them; the dcc bench's 49 runs (rx_lane whole, a ramp at a 100 ps largest step and 50 ns from en at 15 ps) cost 13,878 CPU s, 252 to 349 each, the four lanes 2393 to 2713 CPU s each, the pi bench (three decks side by side) 1075 to 1139 a corner and the blocks bench 969 to 1001, and the detector swap's nine runs of the dcc bench (272 to 310 CPU s each) went two at a time; that of 24a5380 had taken 6392 s and 42,400 CPU s, and the project CI stopped that of b2e5e42 at its 7200 s (8069 s and 49,619 CPU s here); what is left is the CI-cost work of the design review's findings 44 to 49 and 51 (datasheet, Simulation cost), among them the quadrant swap's short bench (quadrant_short_bench)
   * - ``word_model_compression``
     - the word model that rx_ctrl trains on is linear, while the summer's main pair compresses 28.9% at the pads' full level (transfer deck at tt, CI run of f1000b4; 36% on the revision of 1f66f74); trained on a word model with that revision's compression (scratch copies of its tt tables in Icarus, three seeds), the long channel stopped at CTLE code 6 with taps 13 and 9 and 0.175 UI of model margin at tt against code 12 and 0.281 UI on the linear model, a trial not repeated on this revision, because the sign-sign CTLE statistic taken at dlev sees cursor 3 compressed while the noise and the taps are not; it waits for a CTLE statistic that weighs cursor 3 against the main cursor (ctle_dead_zone) or a wider linear range in the summer
   * - ``crossed_margin_long_ff_hot``
     - at the crossing of ff devices, 1.14 V and 125 C (make crossed-blocks, outside CI) the long channel's model margin is 0.140 UI against margin_long's 0.15, where the earlier crossed run, before the summer, slicer and CTLE changes that mended the other crossings (among them 13% less CTLE gain), gave 0.224; rx_ctrl trained the CTLE to code 4 with tap 1 at 17, and the transistor lane carries PRBS7 there with 0 errors and a 132.7 mV eye (lane_long at that crossing); the cause of the low trained code is not analysed (see ctle_dead_zone)
   * - ``crossed_pi_cold``
     - at ss devices and -40 C (make crossed-pi's command with five runs at once on 45998ea, outside CI) pi_step_max reads 21.66 ps at 1.14 V (56 to 57, after 4.85 ps at 55 to 56) against 18.75 and pi_step_min 4.85 ps there and 6.21 ps at 1.26 V (93 to 94) against 6.25 (22.12, 4.52 and 6.11 ps on 30a7da8, before the half-period latches were set by a pulse); the output's rising crossing steps evenly there, but its duty moves about 3.5 ps a code and the dcc's delay after it alternates by up to 10 ps from code to code (development deck of 47f334f), and the half-period latches rise in 228 ps and fall in 104 ps there, the likely source of the duty slope, not yet tried; four recorded attempts: three resizings of the quadrant bits' path on 1f9b437 (from 26.4 to 21.9, 19.2 and 19.0 ps after the 63/64 carry in a development deck; 20.20 and 6.22 ps at 1.14 V, 21.18 and 5.42 ps at 1.26 V in make crossed-pi), then the reflected blend with latches for both sides of each bit on 30a7da8; ss devices with bcs passives, ff at 1.14 V and 125 C and ff devices with wcs passives hold every pi row
   * - ``margin_centre_long``
     - the row of the project's own on the long channel's model margin at the eye centre (at least 0.25 UI at tt, ss and ff) is not built; .ci/run on a clean clone of b2e5e42 and of 24a5380 printed 0.274, 0.234 and 0.215 UI (the same as that of 6f9b1ef) at tt, ss and ff (lane_long, model on blocks with dfe_half extracted), short of 0.25 at ss and ff, because the sign-sign CTLE adaptation stops below the long channel's best code (ctle_dead_zone)
   * - ``startup_en_low``
     - with en low qgen holds its control at 0.61 vdd and the interpolators give no clk, so the lane cannot leave reset under rx_ctrl, whose sequencer raises en only on word_clk edges (design review, Review of the interpolated clock path); qgen and both interpolators run from en, the lanes raise en from the bench, and the start-up bench with its row of the project's own (word_clk edges with en low at tt, ss and ff) is not built
   * - ``edge_crossing_model``
     - the model's edge response comes from a CTLE output loaded by one summer, where the lane's carries two summers, two edge slicers and their wiring: .ci/run on a clean clone of b2e5e42 and of 24a5380 gave an edge early share of 44.2, 61.2 and 32.6% at tt, ss and ff in lane_long against 10.9, 34.4 and 45.3% from the model, and 30.2% against 0.0% in lane_short (61.2% at every corner in that of 6f9b1ef, not analysed); the rows of the project's own on the median zero crossing and on the lane's share within the model's one step either side are not built
   * - ``edge_bit_order``
     - the lane script reads the edge bits in whichever of two orders agrees best with the sent bits, so a swapped edge demux wiring or bit order would still pass; reading the datasheet's order alone, with a row of the project's own on the agreement between equal bits (100% in every lane of .ci/run on a clean clone of b2e5e42 and of 24a5380, in the best order), and the edge demux's setup and hold row are not built
   * - ``cdr_loop``
     - the CDR loop in rx_ctrl is not built: rx_cdr, its registers and lock status, the sequencer's CDR states, the word model's stepped phase at the clock path's latency, the logic bench's lock, +/-300 ppm, frequency step, hold and fail cases, the planted swap of early and late votes, the lanes in CDR mode and the jitter tolerance plot; every lane runs at a seeded bench clock phase with its codes placed from the corner's sweep
   * - ``model_row_fault``
     - the plan's circuit slip that fails a row of the model printed by the blocks bench (margin_short), without rerunning a lane, is not built; the specification asks that one circuit fault move a row of the model, and summer_tap1_polarity is judged on tap1_polarity alone (taps bench), while its patch's statement that margin_long falls to 0 UI with it is judged by no sign-off item
   * - ``lane_ramp_start``
     - the lanes start from an operating point at full supply with 10 Mohm shunts on every node (lane bench), where the design review's findings 43, 50 and 52 (Review of the finished interpolator) ask for a start from the supply ramp with every pin source ramped, the coupling capacitors' dc set and en and rstb released once vdd and iref have settled, run by lane_long at tt, ss, ff and every crossing; that review found the lane's operating point failing at ss devices, 1.14 V and -40 C; of the benches only dcc starts from the ramp, and qgen locked in each of its 49 runs in .ci/run on a clean clone of 24a5380 and of 6ed58e9
   * - ``quadrant_short_bench``
     - the planted quadrant swap still reruns the pi bench's whole sweep at tt, ss and ff (three decks side by side, 1075 to 1139 CPU s a corner in .ci/run on a clean clone of 6ed58e9); the short bench that steps every code across the four quadrant carries of both interpolators, with its row of the project's own that the swap fails, is not built (design review, Review of the finished interpolator, finding 45)
   * - ``thr_headroom_short``
     - thr_headroom is computed only when the blocks bench runs both channels (its characterisation), so a blocks bench without the long channel would print no figure for it; the row from the short channel alone, whose peaks that review finds the larger at every CTLE code, is not built (design review, Review of the finished interpolator, finding 51)

.. end of open items
