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
