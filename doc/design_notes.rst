Design notes
============

Failures met while the lane was designed, with their cause and fix.

Lane bench
----------

Stalled transient behind the channel's T line
   With the lossless T line at its default breakpoint control, every reflection added breakpoints and the
   time step collapsed after a few round trips (a 60 ns run did not finish in 3 minutes). The T lines of the
   channel models carry ``rel=10``.

Repeated time points in wrdata output
   At the default six digits, ngspice printed neighbouring time points closer than 1 fs as the same time, and
   the measures refused the waveform as not increasing. Every bench sets ``numdgt=15``.

Data file names in a control loop
   ``wrdata pulse_$code.txt`` wrote one file named ``pulse_``; the variable must be written ``{$code}``.

Dividers that did not divide
   The behavioural flip-flops of the first lane raced through, because both latches of a pair were
   transparent while the clock crossed mid-rail. The stand-ins were given separate low and high thresholds.
   The same race made both slicers decide on every clock edge. Neither stand-in is part of the design.

Clock started after en
   With the bench clock's first edge placed from the wanted sampling phase alone, it could start after en,
   and the settling measure had no duty figure at en. The first edge now lies within one period after 1 ns,
   and en rises at 6 ns.

Tap-1 check locked up
   The first tap-1 bench drove the even summer with +/-75 mV against a full-scale tap 1, so the tap won, both
   slicers held their decisions and no loop time was measured. The even input now swings +/-200 mV.

Locked supply at a point inside the range
   Run at 1.14 V with ``signoff sim --at``, the lane script drove every code bit, en and rstb at 1.2 V and read
   crossings at 0.6 V, because it took the supply from the locked corner alone. It now takes the supply,
   temperature and bench clock duty from ``$SIGNOFF_VDD``, ``$SIGNOFF_TEMP`` and ``$SIGNOFF_DUTY`` or options.

Pulse baseline kicked by the slicers' SR latches
   At ff on the schematic, margin_long read 0 UI, because 8 of the 16 long-channel pulses carried a 1.5 to
   3.5 mV offset over the whole record. Under a nodeset both SR latches of the pulse deck converged near 0.62 V
   and resolved near 0.9 ns, inside the window that the baseline is taken from. The deck holds both latches
   set with .ic.

Timestep too small at tt, 1.14 V and 125 C, not met again
   A lane deck of an earlier revision stopped at 94.8 ns on ``vdd#branch`` there. Ten lane_long decks at that
   point on a later revision (both code levels, both dfe_half netlists, maximum steps of 19 to 21 ps) and one
   lane_short deck ran to the end, and so did the ten runs of ``make timestep`` on 2d3cdf7 (lane_long and
   lane_short at 45, 47.5, 50, 52.5 and 55% bench clock duty, dfe_half extracted, 0 errors in each). No deck,
   option or circuit was changed for it, and the cause of the first stop is not found.

Summer
------

Tap weights 17% low
   The short-channel main, dump and tap devices load the outputs (gds/ID of 0.45 to 0.55 per volt), leaving
   about 0.9 of the load resistance, and mirror copies of 1 um fingers gave less current than a diode of
   2.5 um fingers. The load was raised to 540 ohm and every tail-side mirror device uses 1 um fingers.

Output common mode moved with the tap code
   A DAC bit's mirror copy sits near 0.2 V when its current is dumped and near 0.45 V when steered to its
   tap, and its current rises about 0.4 per volt, so the load current moved by 11 to 19 mV. The dump
   switches' gate (vref) was raised to bring the two states closer, leaving 7.7 mV at ss.

Slow tap-1 settling with overshoot
   While both tap gates sat mid-rail the tap node and its DAC nodes (0.3 to 0.5 pF of junction) sagged and
   were recharged through the newly switched device. Narrow code switches, fingered DAC devices and a 10 um
   tap-1 pair brought settling from about 300 ps to 90 to 134 ps.

Tap 1 compressed at ss
   With vref taken from the bias current through an rppd, vref rose at ss while the tap node fell with the
   supply, and the dump switches conducted. vref now comes from an nmos diode one threshold below vdd.

Too little main-path gain
   A degenerated pair with split tails gave a gain near 1 and little tail headroom at 0.84 V of input
   common mode. The main pair is a plain 16 um pair on one tail, with a gain of 1.16 to 1.31.

Dumped DAC bits in triode at ss
   With the taps at code 0, the largest tap-1 source had -1.6 mV of vds - vdsat at ss, because a dumped bit's
   drain sits one dump-switch vgs below vref (0.24 V) and the mirror's vdsat was 0.244 V. Raising vref would make
   the dump switches leak while steered, so the mirror runs at half its density (vdsat 0.20 V, margin 38 mV).

Lowest bits 12 mV below the others
   At the same density the one-unit sources had 12 mV less margin than the other bits, because the 1 um dump
   switches xr1_0 and xr2_0 need more vgs than a share of a wider device. Both are 1.15 um wide.

Tap weights 3% high after the mirror was widened
   The diode's vgs, and so its vds, fell by 85 mV while the copies' drains stayed where they were, so every copy
   carried more current. The diode is 2.5% wider than its 20 copy fingers. The output common mode now moves by
   8.4 mV between tap codes 0 and full at ss, because the copies' gds rose at the lower density.

Tap DAC sources in triode at ss, -40 C
   summer_dac_saturation was -26.5 mV at ss, 1.14 V, -40 C with every tap bit dumped, and at ff, 125 C a
   steered bit 5 leaked 44.7 uA through its dump switch. Both came from gating the dump switches from vref, a
   diode voltage below vdd, whose threshold moved with the switches' own over temperature. Each dump switch now
   takes the complement of its bit from a minimum inverter, vref and its devices are gone, and the switches
   match the tap switches; the worst margin is 146 mV (ss, schematic) and bit 5 leaks 0.8 pA at ff, 125 C.

Tap weights low with the complement drive
   With the dump switches fully on, a dumped source's drain sat about 0.3 V higher and carried about 11% more
   current, which loads the outputs through the dump pair, and tap 2's full scale fell by 0.1 to 0.9%. The
   bias diode is 1% over its copies instead of 2.5%; every full scale is at or above its earlier value, and the
   output common mode moves 1.6 to 2.5 mV between tap codes 0 and full.

Duty-cycle corrector
--------------------

Loop gain changed with the input duty
   A single nmos injecting correction current on one side, against a reference device, has an exponential
   characteristic, so the loop gain changed 2.4 times between 45% and 55% inputs (55% rang, 45% was slow).
   The correction is a steering pair with its own tail.

Too much proportional gain
   An undegenerated OTA with a 16 kohm zero resistor put the crossover near the clock rate. The zero resistor
   was reduced and the OTA pair degenerated.

Degeneration pushed the OTA tail into triode
   A resistor in series with the sources dropped its DC current at a vdd/2 input. The pair has split tails
   with the resistor between the sources, where it carries no DC current.

Kick at en
   The preset switch pulled a weak 20 kohm reference node, which jumped 0.18 V at en and drove the error to
   16%. The integrating and ripple capacitors return to that reference, so its movement is common to both
   gates of the steering pair.

Preset offset from nmos switches
   Near mid-rail with body effect, nmos preset switches had about 0.45 V of gate drive against a threshold
   near 0.55 V and left 1.4% of offset. The presets are wide transmission gates, on both the zero node and
   the control node (a switch on the zero node alone left 0.5% at en).

Static error at ss
   A reference in strong inversion sat at 0.87 V at ss and pushed the OTA output into triode (1% of error),
   and heavy degeneration left a DC gain near 11 (0.3%). The reference was moved to 0.52 to 0.62 V and the
   degeneration set to 4.3 kohm.

Skew between clk and clkb under mismatch
   The detector cannot see skew, and converter mismatch gave up to 1.3% of spacing error over 20 samples.
   Two weak cross-coupled inverter pairs tie the phases, bringing it to 0.25%. At 0.75 um the first pair held
   the converter at ff and stopped the clock, so it is 0.3 um wide.

Thin headroom and a slow detector
   Saturation margins of 8 to 21 mV on the tails were widened to at least 38 mV by wider pairs; the larger
   OTA gate then slowed the detector to 12.4 ns at ss, and its capacitor was reduced to bring the time
   constant back to 6 to 8.5 ns.

Loop that wound up while qgen locked
   Through rx_lane's clock path from en (bench dcc on cea530e) clk settled 48.3 to 52.8 ns after en at tt, 36.6
   to 40.6 ns at ff and not within 60 ns at ss. en started qgen, both interpolators and both loops together, and
   until qgen had locked the interpolator's output was held or far from 50% (at ss it ran only 20 to 28 ns after
   en), so each integrator ran to its rail and came back at its slew rate. Each loop now starts on the second
   rise of its own clk after en. Started so, the loop at ss still settled only 35 to 36 ns after en, because
   qgen's line, preset at vdd, crossed the flat top of its delay curve for 20 ns; qgen now presets 0.61 vdd.

Whole lane without an operating point
   The dcc bench on rx_lane whole failed its operating point at ss (gmin and source stepping, then the transient
   operating point at padp), where a development copy had passed only through the transient operating point. It
   starts from a ramp of vdd and iref with no operating point, and raises en 38 ns later, once the bias has settled.

CTLE
----

Top-code peaking too low
   A fixed 300 ohm with switched capacitors only reached 6.2 dB at ss, with the steps bunched at the top,
   because the degeneration factor was near 3. The degeneration resistance now rises with the code, from
   330 to 500 ohm through branches switched by the complement bits.

Headroom at ss with the pads at vcm +/- 200 mV
   A small degeneration resistance overloads the high-side device, a large one keeps the low side on and
   pulls its tail's drain near 0.22 V. The resistance has a 330 ohm floor, the pair is wide for a low gate
   drive, and the tails are 0.2 um long at a gm/ID near 12 at ss.

Bottom-code peaking below zero
   The bottom code read -0.08 dB at ss, a negative figure against a lone maximum. A fixed 147 fF across the
   sources gives +0.28 dB.

Output pole below 3 GHz at ss
   A 160 um pair put the pole at 2.98 GHz. At 136 um it is at 3.28 GHz, for 8 mV less tail margin.

Transients stalled with the long channel
   With 100 nF coupling capacitors and picosecond steps, rounding in the Newton iterations exceeded the
   default 1 pA current tolerance once a nonlinear load sat on the pads, and the step fell to 1e-24 s. The
   decks that carry a channel set ``abstol=1e-10``; the ss pulse responses did not change and the runs were
   about ten times faster.

One ac point instead of two
   ``ac lin 2 1e6 625e6`` returned a single point. The ctle deck uses three linear points to 1.249 GHz, which
   puts the second exactly at 625 MHz.

Input device in triode at ff, 1.14 V, 125 C
   The high-side pair device had -11.2 and -35.7 mV of vds - vdsat at the top and bottom codes with the pads at
   vcm +/- 200 mV, because its vgs - vdsat is 0.34 V there against 0.43 V at ss, while the 0.2 um tails gave
   28.6 times their diode's current (24.1 at ss) and the loads dropped 0.42 V. The tails are 18 times the diode
   instead of 26 and vcm is 0.76 vdd instead of 0.78, which leaves at least 42.9 mV at the three corners and
   five crossings (ctle bench, schematic) for 13% less gain at 625 MHz and 30% less CTLE current; the loads drop
   0.18 V at ss.

Lower eye at ff, 1.14 V, 125 C
   The lane's eye there was 189.5 mV against 264 mV at ff, with the pair in triode, but the model agreed within
   1.6%, so the eye followed the gain of every stage, hot at low supply. Nothing was changed for it, and the
   saturation mend lowers it to 170.9 mV (lane_long, schematic, crossed configuration).

Slicer
------

Offset of 67 mV and a jump at the trim sign change
   The first trim DAC sank its currents from the input-pair drains, where the switch capacitance sat unevenly,
   and a pmos sign switch in triode exposed the DAC's summing node. The currents are injected at the latch
   outputs through matched nmos cascodes, with nmos sign switches and a local inverter; the offset at code 0
   is under 1 mV and the step across the sign change about 1.2 mV.

Decision memory of 7 mV
   The NAND input pmos loads the StrongARM output more while its own output is high, so the threshold moved
   away from the last decision. A 2.5 um pmos capacitor from each output to the opposite SR output brings it
   under 0.8 mV. A smaller output precharge (1 to 1.5 um) looked faster but left 14 mV of memory at ss.

Clock to Q of 410 ps at ss
   Both outputs hung near 0.57 V at ss, where the latch devices are near threshold, behind an extra gate
   stage. The NAND latch is driven directly, the input pair and latch nmos are wider, and the NAND is skewed.

Threshold legs
   The threshold comes from 31 units of 0.39/0.13 um legs from midn to the tail, gated by thr4..thr0, with an
   off dummy of 31 units on midp. At code 31 it rises 2 mV for each mV that the input common mode falls. The
   datasheet gives the threshold at each corner (Error threshold).

Mirrored threshold current out of range
   A fixed current sunk from outn, as a mirror of ibias gives, set twice the threshold at ss that it set at ff,
   and ran out of the 0.7 V test range between 60 and 90 uA at ss, because outn falls before the pair has pulled
   the mid nodes down. Legs on the pair's own tail take a share of its current, so the step follows the pair.

Threshold legs behind code switches
   Legs biased from ibias through an rppd replica of the summer load, each with a series code switch, reached
   only 70 to 120 mV at code 31 at ss with 14 um of legs, against 180 mV without the switches, because the
   stacked switch starves its leg early in the evaluation. The code bits drive the legs' gates directly.

Off legs unbalanced the data slicers
   The drains of the off legs loaded midn alone and moved the data slicers' threshold by more than 20 mV. A
   dummy of the same 31 units, gate at vss, sits on midp, and the threshold at code 0 is within 0.8 mV of zero.

Decision memory up with the legs' load
   The extra mid-node load raised the memory from 0.55 to 0.75 mV at tt and from 0.67 to 0.82 mV at ff. The
   compensation capacitors are 2.9 um wide instead of 2.5 um, which brings it under 0.2 mV at every corner.

Threshold read at the wrong common mode
   The threshold bench held its input at vdd - 0.28 V while the summer's output sits at vdd - 0.26 to 0.27 V,
   and the legs' threshold falls as the common mode rises, so the bench read 4 to 9% high at code 31. The
   blocks bench now ramps around the summer's own output common mode from the tap-weight run.

Searches that lost their bounds
   A ``let`` after an analysis creates its vector in that analysis's plot, which the next run no longer sees.
   Every loop variable of the slicer bench is declared before the first analysis.

Threshold reach short at the slow, cold crossing
   The reach at code 31 was 1.185 times the largest pulse peak at ss, 1.14 V, -40 C and 1.186 with bcs
   passives (schematic), because the legs' gates at vdd sat only 0.23 V above the pair's (0.27 V at ss). The
   legs and their dummy are 0.39 um wide instead of 0.33 um, which gives at least 1.31 at every corner and
   crossing before the summer's lower output common mode adds to it.

Decision memory at ss up with the wider legs
   The wider legs moved the data slicers' memory at ss from -0.25 to -0.30 mV, because the extra mid-node load
   slows the evaluation. The compensation capacitors are 2.84 um wide instead of 2.9 um, which gives -0.24 mV at
   ss, 0.18 at tt and 0.19 at ff. The trim injection cascodes account for most of the memory at ss, so no
   capacitor size brings every corner under 0.2 mV.

Threshold ramp ran out at ff with wcs passives
   At ff devices, 1.26 V, -40 C with wcs passives, code 31 reaches 576 mV, past the bench's 0.56 V ramp end,
   where the bench would have read the end of the ramp. The ramp runs to 0.72 V.

Tap-1 check caught the other half's kickback
   The first tap-1 measure judged settling over 1.5 ns and counted the odd slicers' kickback, about 50 mV on
   the summer output just after their own clock edge, as a loop of 850 ps. Settling is now judged up to the
   odd sampling edge only (277 ps at tt).

Layout of dfe_half
------------------

Substrate tap across the whole test cell
   The first test cell of the device straps shorted every net to the substrate, because the kit's ptap1
   PCell takes w as its horizontal size and l as its vertical one, and the tap came out as a tall strip across
   the devices. The script passes the width as w.

Gate strap against the drain pads on narrow fingers
   On 0.33 um and 0.2 um fingers the Metal1 and Metal2 of the gate strap came within 0.13 um of the drain
   via pads (M1.b, M2.b), and the bare drain columns were under the 0.09 um2 Metal1 area (M1.d). The gate bar
   sits at least 0.30 um above the drain bar's centre, and the drain pads are 0.30 x 0.31 um.

Pin squares wider than their wires
   0.4 um pin squares on 0.3 um wires broke Pin.e and Pin.f, which want the metal around the pin. Pins are
   0.2 um squares.

Via pads beside the devices' own Metal1
   Metal1 pads of via stacks on the summer's source bars came 0.17 um from the source columns (M1.b), and
   0.4 um via3 pads at track ends on a 0.6 um pitch touched their neighbours (M3.b, M4.b). Vias on a bar or a
   wide enough wire are drawn without pads.

Via1 cut 0.185 um tall
   The drain via of 1.025 um fingers came out 5 nm short (V1.a), because each edge was snapped to the grid on
   its own from an off-grid centre. The script snaps the centre of a via, then draws the cut around it.

Nwell tap too small for its buried layer
   The kit's ntap1 draws nBuLay as large as its well, so a 0.5 um tap left 0.98 um of it against the 1.0 um
   minimum (NBL.a). Every ntap is at least 0.55 um tall.

Trim rows sharing a gate bar
   The last trim-source row shared its gate bar with the row below, but put its gate contacts and vias at other
   positions, so they merged into illegal bars (CntB, V1). That row has a gate bar of its own, joined to the
   other on the ibias riser.

Via ends and strap ends
   Via2 cuts within 0.05 um of the ends of 0.56 um gate straps (V2.c1) and Metal4 tracks ending at their via
   (M4.c1) failed the end enclosure. Vias moved inward, and the tracks run past their last via.

Unbalanced slicer nodes
   The clk precharge track beside outp coupled 1.15 fF into outp against 0.27 fF into outn, and the inp track
   beside midn gave 2.05 fF against 0.21 fF on the other side. The clk track runs on the axis, the inp track at
   the gate-strap level, and the q tracks 1.8 um from the out tracks; every pair is now within 0.35 fF.

Summer outputs coupled to each other
   Parallel Metal4 output tracks 0.3 um apart over 33 um put 7.3 fF between outp and outn, which counts twice
   in the differential load. They are 2.1 um apart and cross once (2.0 fF at the tracks, 4.6 fF over the
   whole extraction).

Extracted fingers six times slower
   Magic writes each finger as a device, and the tap-1 bench took about seven minutes instead of one. Joining each
   device's fingers into one wide device with ng fingers gave the summer tail 21% less drain capacitance in the
   kit's model, and the tap-1 loop 300 ps instead of 344. Equal fingers are joined with m instead (exact).

Edge fingers left apart
   The merge joined only fingers with equal diffusions, so each device's edge fingers stayed apart and a half
   had 127 devices against 89 on its schematic, 10% of the lane's device evaluations. The junctions are linear
   in area and perimeter, so fingers of one width and length are joined with the mean of each diffusion, which
   keeps the totals; the tap-1 loop moved by 0.2 ps and a half has 85 devices.

Dump gates left open in the redraw
   The first redrawn GDS with the summer's dump inverters failed LVS with 85 nets against 74: the eleven dump
   gates were apart from their inverters' drains, because each Metal3 riser from an inverter's pmos drain had a
   via2 at the gate end only. Both ends have one.

Planted tap-1 polarity no longer reached margin_long
   Once the lane simulated the extraction, the fault that swaps the tap-1 gates in summer.spice left the
   benches without a value, because signoff refused the extraction as no longer matching the patched
   schematic. The patch swaps the same gates in the layout script too, and its build remakes GDS and extraction.

Demux and dividers
------------------

Odd retiming race
   With plain latches the hold from the first retiming latch into the second was 26 ps at tt, because the
   second latch's nmos clock device turns off one inverter delay after clk rises while the first latch drives
   as soon as clkb falls. The first latch is slow on purpose (long data devices) and the local clock inverters
   are skewed; the hold is now 151 ps at ff.

Clock kick on the slow latch
   Long-channel clock devices in the first latch kicked its output by 250 mV and stretched its edge to about
   700 ps. The long channel moved to the data devices on the rail side.

Even path failed at ss
   Slowing the first latch and the masters too far left r still moving when the second latch closed (about 10
   errors a stream at ss), because long-channel pmos delay spreads about 3 times from ff to ss against 2 times
   for short devices. The pmos is shorter and loaded by the second latch's gates, and only the masters whose
   input arrives late are slowed.

Output latch coupling
   A large q latch kicked the dynamic node before it by 160 mV through its gate-drain capacitance; the q
   latches are 1.05/0.7 um stacks.

Divider operating point at ff
   The divide-by-2 slave node floats at DC while clk is low and drives the clk_div2 inverter, so the ff
   operating point failed. The reset pulls that node up.

Short first clk_div2 pulse after reset
   A one-sided keeper on the internal reset cut the first clk_div2 high phase to 0.85 of nominal when rstb
   rose within 0.4 ps of the critical instant. A cross-coupled keeper with ratioed set and clear devices keeps
   every start whole over a 28-point sweep of the release across one clk period at each corner.

clk_div4 duty error of 4.6% at ss
   The div4 slave's pmos clock lagged its nmos clock by one inverter; a stronger slave pmos brings it to 0.2%.

Operating point of the whole lane
   With every block on transistors the lane's operating point failed (gmin and source stepping both gave
   up), because the demux's dynamic nodes have no DC path while the clocks are static. The lane and clock
   benches set ``rshunt=1e9``, a 1 Gohm path from every node to ground, which droops a 2 fF node by about
   3 mV in 6.4 ns.

Master-slave races below 150 ps
   The retime bench judges every latch of the four demux4 blocks and clkdiv on an ideal clock. Its smallest
   figure was a same-edge race, 70 ps at tt (66 ps worst of 20 samples), 93 at ss and 52 at ff, the first 1:2
   slave at every corner; with the delayed master clocks it is latch 1's hold against the slicer, 72, 97 and 58
   ps nominal (69, 92 and 54 ps worst of 20 samples at tt, ss and ff). The retiming hold sets the slicer's decision against the retiming latch closing one
   inverter after the same clk edge, each 1:2 race a master opening against its slave closing on one local
   clock node, and each divider hold a master closing against its own slave's new output. Both sides of each
   race are a few gates on one edge, so they track over process, supply and temperature, and the plan's 150 ps
   is kept only by the stage-to-stage setup paths, which span half a period (at least 180 ps nominal). The
   row ``retime_margin`` holds the smallest figure to 45 ps, the sum of what the bench leaves out: 20 ps of
   local variation beyond the samples (five times the 4 ps expected from the kit's 3.9 mV um threshold
   mismatch on a 0.15 um wide long-channel data device), 15 ps of clk/clkb skew (the lane's dcc shows up to 11
   ps at ss) and 10 ps for wiring inside demux4 and clkdiv, whose schematics carry none.

Lane retiming hold read on the data slicers only
   The lane's ``retime_hold_ps`` (122 ps at tt) reads dep and dop, whose slicers drive the summers' tap gates.
   The error slicers drive 10 fF and retime with 70 to 73 ps at tt over 20 samples. The retime bench judges
   all four demux blocks, with the error slicers at threshold code 0, their fastest.

First 1:2 master spread at ss
   Over 20 samples at ss, outside sign-off, the div2 setup ranged from 127.5 to 233.9 ps (180.4 nominal), and
   doubling the master's 0.15/0.2 um pull-up cut the worst ff race from 48.9 to 41.8 ps, because setup and race
   hung on one slow pull-up whose delay spreads about three times from ff to ss, with no clock skew behind the
   race. Three small inverters a divided clock let each master open two inverters after its slave has closed,
   and the masters' data devices are short: the div2 setup is 284.9 ps worst of 20 at ss and the first 1:2 race
   63.5 ps worst of 20 at ff (retime bench, schematic).

Latch nodes beyond the rails
   demux4's first slave output x held 100 to 130 mV above vdd, and most of the 74 latch nodes of demux4 and
   clkdiv held 50 to 167 mV beyond a rail for 400 ps, because the clock device that turns off last left its
   channel charge on a 2 to 6 fF node and the slow masters' long data devices added theirs. Every demux4 clock
   device is narrowed (0.15 um in most latches), each node is loaded by wider data devices in the next latch,
   and clkdiv's clock devices are no wider than their data devices: no node holds more than 42 mV at the three
   corners and five crossings (retime bench, nominal).

Latch 1 data nmos at ff and 125 C
   Once latch 2's clock devices were narrowed, dn held 52 mV below ground at ff, 1.14 V, 125 C, because the
   0.15/0.8 um data nmos, turning off as the slicer output fell, pulled dn_n far enough below ground to open
   the hot clock device. It is 0.15/0.5 um (39 mV there), and the odd retiming race falls from 152 to 126 ps at
   ff.

Two delayed inverters a clock
   With two delayed inverters a clock and every master's pull-up opening unskewed, the div2 setup fell to 115
   ps at ss and q1s held 58 mV at ff, because the slow pull-up that the unskewed side needs also sets the setup.
   A third, later inverter is kept, so only the first latch of each three-latch chain has an unskewed, slowed
   pull-up.

No pattern source in ngspice 45
   ``pat()`` in a voltage source stopped the deck with "unknown parameter (pat)". The retime bench writes its 32
   data bits once as a PWL and repeats them with ``r=0``.

First bits of PRBS7 left outputs still
   In the first 32 bits of PRBS7 some of the eight bit positions of a capture held one value, so their demux
   outputs never moved. The bench uses bits 28 to 59, where every position takes both values, and voids any
   latch whose input does not move both ways.

Held excursion defined over 400 ps
   A peak beyond a rail counted every edge's overshoot, which any CMOS gate shows. A node's level counts when it
   stays beyond the rail without a break for 400 ps: a held level stays until the latch opens again, at least
   one UI later, while an edge and its coupling die out within a few gate delays. On the mended design the ff
   figure is the same for any hold from 100 to 400 ps.

Measures slowed by the saved vectors
   With every node saved (2009 vectors) each measure took about 3 ms and the measures 80 s at tt. The deck saves
   only the 107 nodes it judges, and a tt run takes about 70 s.

Routed logic
------------

Detailed routing took most of the flow
   At 35% core utilisation and the platform's placement density of 0.65, the 6,079 cells were packed into
   about half the core, and detailed routing needed 18 of the flow's 27 minutes on two cores, three full passes
   leaving 800 or more Metal2 shorts and spacing faults. At 30% and a density of 0.40 it takes 10 to 11.

Metal2 crowded, Metal4 empty
   With a global-routing adjustment of 0.3 on every layer, global routing used 27% of Metal2's capacity and
   1.8% of Metal4's, and detailed routing left 2074 faults after its first pass, mostly Metal2 shorts and
   spacing, and spent 1735 CPU s in four passes. Adjustments of 0.6 on Metal2, 0.4 on Metal3 and 0.2 above
   leave 1417 after the first pass and none after the fourth, in 850 CPU s, with the same 6183 cells, a worst
   setup slack of 2.564 ns (2.520 before) and hold slack of 0.093 ns (0.104).

CPU time not read
   The first run routed and timed rx_ctrl but stopped at its last figure: the awk program that adds up the
   shell's child times named an array ``system``, which is awk's built-in function. The array was renamed.

No figures under sign-off
   ``signoff sim`` read none of the lines, because the script printed ``flow.setup_slack_ns`` and signoff adds
   the bench's name itself. The script prints ``setup_slack_ns`` and the other names without the prefix.

Input window of an earlier demux
   The SDC took the demux outputs' window from lane_long at ss on an earlier revision (word setup 3155 ps, hold
   3130 ps). With the demux's delayed clocks the earliest output transition comes 2987 ps after a word_clk edge
   at ss, 143 ps before the SDC's minimum input delay. The window now comes from the smallest setup and hold
   over tt, ss and ff of the CI run of 5341231 (3226 ps at ff, 2987 ps at ss).

Reset port without an input delay
   OpenSTA's check_setup reported rst_ni as an input without set_input_delay, although the port is a false
   path. The SDC gives it a zero delay on word_clk beside the false path, and check_setup is clean.

Run time of CI
--------------

Flow bench started after eighty runs
   Listing the flow bench first changed nothing: signoff starts its runs in the order of the locked rows, and
   the flow's rows come after the lanes, the 72 slicer and dcc runs and the blocks bench, so the ORFS build began
   832 s into the run and ended after the lanes. ``make test`` now starts the build at once beside the sign-off
   runs, under a lock and keyed by a hash of its sources, and the flow bench times what it finds built.

Parallel make broke ORFS
   With ``make test`` running its goals side by side, ORFS stopped at once with "No rule to make target
   2_1_floorplan.sdc", because it inherited the outer make's job server in MAKEFLAGS. The flow script unsets
   MAKEFLAGS, MFLAGS and MAKELEVEL before it calls ORFS.

Block decks run twice
   At each corner the lane bench and the blocks bench simulated the same pulse, tap, threshold and transfer
   decks and trained rx_ctrl on the same cursor table (16 long-channel pulse codes alone are about 200 CPU s). A
   deck or training whose inputs hash alike (comment lines aside, since signoff's netlist names its bench) now
   runs once a sign-off run, under a lock, and the other bench gets a copy; the blocks figures at tt are the
   same to the last digit as those of the runs apart.

Block decks one after another
   The lane script ran its tap, clock path, threshold and transfer decks in turn beside the pulse decks, 410 s
   before the training could start where the pulse decks needed 280. They now run at once, the threshold deck
   after the tap deck whose common mode it takes.

Planted tap-1 swap judged on the blocks bench
   The summer's tap-1 polarity fault was judged on margin_long, so its check ran the blocks bench at three
   corners, two at a time on the two cores that signoff gives each of the three faults, and the faults took
   487 s of the 2001 s of CI (CI run of 4a7f008). The taps bench, the tap deck alone, prints the signed weight
   of each tap at full code, which the swap turns from +165 to -165 mV at tt, and the fault is judged on the
   row tap1_polarity; tap2_polarity holds tap 2 alike.

Lane CPU a bit above the first lane's
   The first lane cost 1.0 to 1.25 CPU s a bit. Time points (52.5 a bit) and Newton iterations (187 to 196 a bit)
   are the same now as on that revision, run again on the same stimulus; the cost is in each iteration, about
   14.5 us a MOS device: 720 devices on the first lane, 804 now (the extraction's joined fingers, the summer's
   local inverters and the demux's delayed clocks), and a host that now takes 10.3 ms an iteration on the old
   revision's deck, where the first lane's runs took 5 to 6. Under load the same deck took 17% more CPU with
   more processes than cores, and none more with eight on eight cores. A maximum step of 40 ps saved 24% but
   moved the figures by 3.5 ps and 3 mV, and was not kept.

CI time moved with the host
   With these changes CI took 2001 s and 13,795 CPU s (4a7f008), then 1881 s and 14,035 CPU s (5341231) with
   less work, and 1698 s and 12,730 CPU s (f1000b4) with the same benches, against 1800 s and 12,000 CPU s: the
   unit tests took 159, 234 and 199 s, and the same lane deck at tt cost 2.69 CPU s a bit beside three processes
   where it had cost 2.29 alone, so the host's own load moves both figures by a tenth or more. No bench, row or
   sample was dropped.

Lane waveforms copied into the shared store
   The store kept a copy of every deck's folder, the lane's 39 MB of waveforms and the tap-1 loop's among them,
   though no other bench runs those decks. They now run outside the store; the next CI run (3016759) took
   1503 s and 11,233 CPU s with the same figures.

Crossed corners
---------------

The block benches ran once, outside CI, at the crossings of the specification's ranges that the locked corners
leave out (``make crossed``): ss devices at -40 C at 1.14 and 1.26 V, ff devices at 125 C and 1.14 V, and ss
devices with bcs passives and ff devices with wcs passives at their corners' supply and temperature.

Lane script at a corner that is not locked
   The blocks bench stopped at once with ``KeyError: 'ss_cold'``, because the lane script looked every corner up
   by name in the locked limits. Under signoff it now takes the process, supply and temperature of a corner
   that is not locked from ``$SIGNOFF_PROCESS``, ``$SIGNOFF_VDD`` and ``$SIGNOFF_TEMP``.

Model and logic
---------------

Margin with codes chosen at every phase
   The first margin re-chose the DFE codes at each phase of its sweep, so h1 and h2 were cancelled wherever
   the sample moved and the long channel read 0.41 UI. The margin now holds every trained code while only the
   phase moves, and the lane samples at the centre of that eye.

Main cursor lost before the record
   On the short channel at high CTLE codes the pulse peaks within one UI of the record's start, so the phase
   sweep began before it and its cursors had no k = 0. A phase before the record keeps a main cursor of zero.

Second calibration off the trained CTLE code
   The CTLE code moved once more during the second adaptation in a test run, after the offsets had been
   trimmed at the code before it, and the residual offsets rose from 0.6 to 1.4 mV. The second adaptation
   holds the CTLE code, so the last calibration is at the code the lane runs with.

Open: CTLE dead zone
   Sign-sign LMS sees only the sign of cursor 3's correlation with the error, not its size against the main
   cursor, so the short channel's small cursor 3 correlates almost as strongly as the long channel's. At the
   reset dead zone of 2304 the short channel trained to CTLE code 3 at tt on the schematic and to code 0 with
   the extracted dfe_half; at 2816 the long channel stopped at code 2 with 0.132 UI of margin. The item stays
   in ``signoff/pending``.

Model eye on the short channel
   The linear model's eye was 17% above the transistors' on the short channel at tt (469 against 401 mV), and
   the transistors' level stopped growing after three equal bits, because the summer's main pair saturates
   near 265 mV, 36% below its small-signal gain at the pads' full level, while the CTLE compresses 2%. A dc
   transfer deck runs beside the block decks, and the comparison linearises the cursors through the summer's
   transfer, superposes them and compresses the sum before the taps; the error is 2.3% on the same run's data.

Open: training on compressed levels
   Trained on a word model with the summer's compression, the long channel stopped at CTLE code 6 instead of 12
   (three seeds) with 0.175 UI of model margin at tt, because the CTLE's sign-sign statistic is taken at dlev,
   where the summer compresses cursor 3 but not the noise or the taps. The word model and the margin stay
   linear until the CTLE statistic or the summer's linear range is changed; the item is in
   ``signoff/pending``.

Clock phase generator (qgen)
----------------------------

Line stopped at long delays
   At ff the line stopped near 1.4 ns, because a starved stage can only delay an edge by about half the
   narrower pulse and its rise and fall ramps differed. Header and footer currents are balanced, and a series
   rppd before each output driver sets part of the delay with passives, so ff reaches 1.9 ns.

Shortest delay too long at ss
   A resistor-degenerated control converter ran out of headroom at ss, where the shortest line was 1.55 ns
   against the 1.6 ns period. The footers now take the control directly and a replica biases the headers;
   the shortest line at ss is 1.23 ns.

Charge pump sawtooth
   Pump sources switched at their own sources recharged those nodes every cycle, leaving 7 to 15 mV of
   sawtooth on the control and 20 to 60 ps of static phase error. The sources stay on and are steered, the
   dump node is held near the control, and the pump path closes before the dump opens.

False lock at ff
   A ripple filter and twice the pump gain overshot at ff and stopped the line, and ph0, then a controlled
   stage, stopped with it, so the detector held the shortest delay. ph0 has a plain driver, the filter is gone
   and the gain is back to one.

Slow lock at ss
   Long-channel pump references gave ss a ninth of ff's loop gain and 60 ns to lock. A short-channel reference,
   whose current rises faster with the control, locks ss in 24 ns.

Fourth spacing off at ss with bcs passives
   At ss devices with bcs passives (1.14 V, 125 C) ph270 led the next ph0 by 388 to 390 ps, a spacing error of
   10.2 to 11.8 ps. The dummy load on ph360 mixed cap_cmim, which follows the passive corner, with inverted
   gates, which follow the threshold, and the two cancelled only at the locked corners. The dummy is now a pair
   of gates held in depletion, within 4% of 40 fF at every corner and crossing.

Operating point at ss, 1.14 V, -40 C
   The operating point failed on the detector's stacked nodes, which float while the clock is static. The
   qgen and pi benches set ``rshunt``, as the lane bench already did.

Phase interpolator (pi)
-----------------------

Strobe that never opened at ss
   A self-biased inverter on outp had too little gain for a +/-0.1 V output and lagged by 300 ps, and at ss its
   window never opened. The strobe now comes from a resistor-loaded nmos pair, two inverters and a pulse NAND.

Strobe window from an RC delay
   The closing signal, delayed through an RC, never reached full swing within half a period, so the window
   barely opened. It now rises fast and falls through a weak pull-down, so every window starts fully open.

Pair switched on from no current
   A pair whose tail had carried no current floated 0.45 V high and took 2.6 ns to come down, which gave steps
   of 3.5 and 23 ps. Each tail keeps about 4 uA through 100 kohm, and opposite pairs cancel it.

Glitch from code 63 to 64
   The quadrant latches wrote more slowly than the blend latches, so the output reversed for a moment and clk
   lost an edge. Every latch is sized for its own load, so all bits land together.

Set/reset latches stuck at ss and 55%
   All phases sit high at the operating point, and at ss qgen's phases are only about 42% high, too short an
   overlap for 1 um stacks. The stacks are 2 um and the latch pmos 0.3 um.

Mixed code at the strobe
   At ss a binary code that changed within about 50 ps of the strobe's closing edge was held mixed for a
   period, and at ss devices with 1.14 V the strobe's pulse, a race of a weak pull-down against a nand,
   stopped altogether. The pins now take Gray code into capture latches that close after sq falls, a decoder
   turns it into binary, and the blend latches load it half a period later, on clocks from one inverter chain.

Node names of the core reused
   The first capture latches and delay chain were named g0 and s1 to s5, which are the core's shaped phase 0
   and DAC nodes, and the output stood still. The new nodes are m, mb, k and l.

Clocked-inverter latches at the operating point
   With stacked clocked-inverter feedback the operating point failed at ss devices, 1.14 V and -40 C, where
   gmin and source stepping both stalled. Each latch now feeds back through an inverter and a transmission
   gate, and source stepping completes there as before.

Resistor-loaded sense with unequal halves
   The resistor-loaded sense tripped off centre, so sq was high for 1050 ps and low for 550 ps at tt and gave a
   200 ps runt at ss. A current-mode converter, as in the dcc, now makes z, and sq is high for half a period.

Interlocked strobe clocks too slow
   Strobe clocks from a cross-coupled nor pair took six gates from sq, so the blend loaded 650 ps after the
   output's rising crossing at tt and after its falling crossing at ss. The clocks now come from one inverter
   chain, and the blend latches open one gate after zb falls.

Keepers against gate drivers
   Code 64 loaded as code 0 at tt, because the always-on keeper of c6 was as strong as the inverter that drives
   it through the latch gate. Each keeper now feeds back through a transmission gate that closes only while the
   latch is shut.

Carries that moved for several codes
   At ss the step after a carry read 16 to 25 ps with up to 3.2% duty error, because the blend bits landed
   up to 55 ps apart and the sweep held each code for three periods. The decoder's last gates are sized for
   their loads, the bits land within 15 ps, and the sweep holds each code for four periods.

Capture loop slowed by the decoder
   A pin change at the capture left m6 at 0.54 V for 500 ps, and the blend loaded a mixed code that moved a clk
   edge 85 ps (64 to 63 at tt, 559 ps after a clk rise). mb6 drove q6 and the decoder, so the loop closed on
   the old level. mb now drives only the loop and one buffer.

Capture caught part-way by a weak loop
   On 885ce94 the carry sweep at tt moved a clk edge 89 ps at the step from 0 to 127, 521 ps after a clk rise.
   The minimum-size loop held m6 near 0.65 V for 300 ps, the decoder settled after the blend latches had
   opened, and c0 was left at 0.8 V. The loop now runs at twice the pin's gate, and the blend keepers restore
   a level that a load cut short.

Quadrant bits that landed apart
   At ss devices, 1.14 V and -40 C, c5 fell 37 ps before c6 rose at the carry from 63 to 64, and for that
   time the lead and trail currents went to pairs a quadrant away; the next step read 26.4 ps. q6, the bit-5
   latch gate and the cb inverters of bits 5 and 6 are resized, and the step is 19.0 ps there (pending).

Carries that moved a clk rise at ss
   The carry sweep at ss on 1f9b437 left one clk rise 90 to 131 ps off where a down step at a carry met the pins
   415 to 600 ps after a clk rise, and every down step at 63/64 and 127/0 left one 17 to 23 ps off: at each
   carry every blend bit and both quadrant trees switched at once. The blend now counts down in the odd
   quadrants, so at a carry only the unit and a branch without current move.

Current source left without a path
   A 0 was written through the nmos gate on l3 and a 1 through the pmos gate on l3b an inverter later, and each
   clear switch took its gate from an inverter of the set switch's, so a bit leaving the set branch had no path
   for about 70 ps: with the reflected blend at ss devices, 1.14 V and -40 C, s4 fell from 0.17 to 0.01 V at the
   step from 47 to 48, which read 24.3 ps. Each bit now has a latch for its level and one for its complement,
   each driving the other side's switch through an inverter, so the new branch closes before the old one opens.

Cross-coupled blend latches at the operating point
   Blend latches built as always-closed cross-coupled pairs, written through nmos gates from both sides, left
   the pi deck at ss devices, 1.14 V and -40 C without an operating point (gmin and source stepping failed).
   Each side is a latch of its own whose feedback closes only while it is shut, as the capture latches are.

Steering switch charge at a carry
   With the reflected blend the output's falling crossing still moved 18.6 ps at the carry from 31 to 32 at tt,
   from the gate charge of the 4 um steering switches on the pair tails; at 1 um it moved 10.5 ps. A 2.3 fF
   capacitor from the opposite gate to each tail takes it back: 0, 1.7 and 0.7 ps at tt, ss and ff.

Dummy switches at the operating point
   Dummy switches of half the width with both ends on the tail took the charge back as well, but left the pi deck
   at ss devices with bcs passives without an operating point (make crossed-pi on 47f334f); without them it
   converged. The capacitors replace them.

Open: steps at ss devices and -40 C
   On 30a7da8 the step after a carry into bit 3 reads 4.5 ps and the next 22.1 ps at ss devices, 1.14 V and
   -40 C. In a deck of 47f334f there the output's rising crossing stepped 11.5 to 12.5 ps over codes 52 to 60,
   its duty moved about 3.5 ps a code, and the dcc's delay after it alternated by up to 10 ps from code to code.
   The half-period latches rise in 228 ps and fall in 104 ps there, the likely source of the duty slope; not tried.

Half-period latch that never set under mismatch
   In 2 of the 20 mismatch samples at tt with the bench clock at 55% (bench dcc on 693659a) clk never ran. qgen's
   phases carry the inverted bench duty, 43% high there, and lose 11 to 14 ps of it a stage, but 26 to 64 ps in
   those samples, so ph270 was high for only 526 and 414 ps, and the latch set by ph0 while ph270 was still high
   never flipped (the second sample did the same on the circuits of cea530e). Each latch is now set by a pulse
   three gates long on its phase's rising edge, and both samples start.

Lane with the interpolators
---------------------------

Lane unpowered by a header parameter
   The first code-stepping lane drew 50 uA and no clock ran, because ``signoff sim --at step_codes=1`` writes
   ``.param step_codes=1.0`` into the models header, which alone left the operating point unpowered (the same
   12 ns deck with and without it). ``make lane-stepped`` passes the stepping to the script, outside signoff.
   The dcc bench met the same with the ``.param duty_in`` of its rows: 50 uA and clk at 0.32 V at tt. The lane
   script's decks now take only the supply's parameter from the header.

Clock that starts after en
   The first lane with qgen and the interpolator printed a duty error of 50% and a settling time equal to the
   run, because its first clk cycle came 11.5 ns after en. The time from en to the first cycle now counts as
   unsettled, as in the dcc bench, and the lane settles 90 ns before it counts bits, against 50 ns before.

Edge demux on the wrong clocks
   Retimed on the clocks of the data half sampled 400 ps after them, the edge samples would have reached a
   closing latch 150 ps after they change. Each edge demux takes the clocks of the data half sampled 400 ps
   before it, which capture 950 ps after the change and 650 ps before the next.

Timestep too small in the code-stepping lane
   At a 40 ps largest step the code-stepping lane stopped with "timestep too small" on padp's diodevdd_2kv at
   82.2 ns, before its first code step. Each ESD diode's series resistance (8.3 ohm) and junction capacitance
   (about 27 fF) make a 0.2 ps node, on which the trapezoidal rule rings, losing only 2 to 4% a step at 40 ps,
   until newton stops on it. xmu 0.48 damped it and carried that deck past 95 ns, but lane_long at ff stopped
   the same way at 228.6 ns in the CI run of 4f444b6 (xmu 0.45 moved the clock path's settled delay by 8.5 ps,
   gear needed 46% more time points). The lanes went back to 20 ps, where that ff deck ran to the end (15 ps
   since 6f9b1ef, see Lane transient at ss with the tail capacitors).

KLU's operating point at ss
   With ``.options klu`` lane_long at ss stopped at t = 0 in .ci/run on a clean clone of b3cdcb5: gmin stepping
   stalled at padp's diodevdd_2kv, the operating point failed and ngspice gave up with "timestep too small". KLU
   had taken a tenth off the ff transient; the lanes are back on the sparse solver, which ran lane_long at ss through.

Lane operating point with the code latches
   In .ci/run on a clean clone of 90fbf30 lane_long at ss stopped at t = 0: gmin and source stepping both failed
   at padp's diodevdd_2kv once each interpolator had its capture, decoder and blend latches. With rshunt at
   100 Mohm instead of 1 Gohm source stepping completes there; the shunts draw about 0.1 mA from the supply.

Lane operating point with latches for both sides
   In .ci/run on a clean clone of 46c17cd lane_long at ss stopped at t = 0: gmin and source stepping failed,
   at xlane.clk, once each blend bit had latches for both sides. With rshunt at 10 Mohm the operating point
   completes at tt, ss and ff and on the short channel (that run's lane decks, cut to 0.2 ns); the shunts add
   their current to the supply, which the energy row includes.

Lane transient at ss with the tail capacitors
   In .ci/run on a clean clone of e457117 lane_long at ss stopped at 192.6 ns with "timestep too small" (the node
   named is a static trim source's branch); that deck in ngspice alone stopped at the same instant, with itl4 at
   40 too, after 9.0 Newton iterations a time point. Each cap_cmim has a 55 mohm series resistor, so each of the
   interpolators' tail capacitors, driven by an inverter's edge, makes a node of about 0.1 fs on which the
   trapezoidal rule rings: with ideal 2.3 fF capacitors in their place (a diagnostic deck, not the design) it ran
   through at 3.9 iterations a point. The lanes take a 15 ps largest step, the pi sweep's, at which that ss deck
   ran through at 3.75 iterations a point (1112 CPU s for its transient against 922 with the ideal capacitors),
   and signoff sim of lane_long at ss on 6f9b1ef's tree carried PRBS7 with 0 errors and a 228.0 mV eye.
   Gear at 20 ps ran it through too (1018 CPU s), but a method other than the pi sweep's would move the clock
   path's delay against the phases that place the lane's samples (xmu 0.45 had moved it 8.5 ps).

Sharing and reuse between benches
---------------------------------

The dcc's delay follows the interpolator's swing
   Taking the sweep's phase at the interpolator output and adding one dcc delay was meant to spare the dcc's
   settling. The dcc's delay moves with the interpolator's output swing, 571.3 ps at code 0 (645 mVppd) to
   587.8 ps at code 16 (508 mVppd), each settled at tt, so the sweep keeps the dcc and reads clk.

Carry hidden between sweep parts
   Swept in two parts, code 64 was read after the second part's settling, so the step from 63 to 64 was never
   made. The pi bench sweeps every code in one deck; at tt the carry leaves 0.29% of duty error at code 65,
   the largest of the sweep, against 0.21% at code 6 before.


CI past its limit on the dcc bench
   The project CI stopped .ci/run on b2e5e42 at its 7200 s; on this machine it took 8069 s. The dcc bench ran
   rx_lane whole for 100 ns at a 15 ps largest step 49 times (22,324 CPU s), and the detector swap's nine reruns
   went two at a time, 36 minutes after the rows. The ramp now runs to 1 ns before en at 100 ps and the run from en
   takes every node's voltage from its end (.ic), over 10 ns of settled duty: 245 against 407 CPU s at tt, 45%,
   with the settling and duty error of that run to 0.001 points at tt, 45% and ss, 55% (signoff sim dcc).

Sweep parts that meet on a measured code
   The one-deck sweep of 894 ns made the quadrant swap's three reruns the longest part of the planted faults. The
   pi bench sweeps side by side decks that each lead in with four codes, because a deck's first code reads 0.9 ps
   off, and meet on a code that both read, where each is aligned on the one before, so every step is made inside
   a deck. In two decks at tt (signoff sim pi) it took 488 s against 1114; every step but those into and out of
   code 0, which the one deck read at the end of its settling, moved 0.08 ps at most, and the halves closed on
   code 0 a period on within 0.10 ps. In .ci/run on 24a5380 the two-deck runs started last of the rows and ended
   them, so the bench now takes three decks of 382 ns.
