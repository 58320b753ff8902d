* pi: bench clock through qgen, the interpolator and dcc, with the code stepped by stimulus.spice
.include setup.spice
.include stimulus.spice

* the operating point needs a path to ground at qgen's detector nodes, which float while the clock is static
.options rshunt=1e9

* supplies, the interpolator on its own rail so that its current reads alone
vdd vdd 0 {vdd}
vddpi vddpi 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_n1 ib_n2 ib_n3 ib_n4 ib_n5 ib_n6 ib_dcc ib_qgen ib_pi ib_x2 ib_x3 ib_x4 ib_x5 vdd 0 bias
rn0 ib_n0 0 1k
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rn4 ib_n4 0 1k
rn5 ib_n5 0 1k
rn6 ib_n6 0 1k

* bench clock, 50 ohm a side
rckp ckpe ckp 50
rckn ckne ckn 50

xqgen ckp ckn ph0 ph90 ph180 ph270 en ib_qgen vdd 0 qgen
xpi ph0 ph90 ph180 ph270 pi6 pi5 pi4 pi3 pi2 pi1 pi0 en outp outn ib_pi vddpi 0 pi
xdcc outp outn clk clkb en ib_dcc vdd 0 dcc

* estimated wire, 10 fF on each net between blocks
cw_ph0 ph0 0 10f
cw_ph90 ph90 0 10f
cw_ph180 ph180 0 10f
cw_ph270 ph270 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f

* estimated input of the edge clock's interpolator on the same phases, 15 fF a phase as this one's
cpi_ph0 ph0 0 15f
cpi_ph90 ph90 0 15f
cpi_ph180 ph180 0 15f
cpi_ph270 ph270 0 15f

* estimated slicer clock load a phase, as in the dcc bench
cclk clk 0 100f
cclkb clkb 0 100f

.control
set num_threads=1
set numdgt=15
run
set wr_singlescale
set wr_vecnames
let ck = v(ckp) - v(ckn)
let supply = -i(vddpi)
wrdata pi.txt ck v(clk) v(clkb) v(en) v(outp) v(outn) supply
.endc
.end
