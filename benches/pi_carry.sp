* pi_carry: bench clock through qgen into both interpolators and their dcc, with both codes toggled by stimulus.spice
.include setup.spice
.include stimulus.spice

* the operating point needs a path to ground at qgen's detector nodes, which float while the clock is static
.options rshunt=1e9

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_n1 ib_n2 ib_n3 ib_n4 ib_n5 ib_n6 ib_dcc ib_qgen ib_pid ib_pie ib_dcce ib_x4 ib_x5 vdd 0 bias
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

* clock path as in rx_lane
xqgen ckp ckn ph0 ph90 ph180 ph270 en ib_qgen vdd 0 qgen
xpid ph0 ph90 ph180 ph270 pid6 pid5 pid4 pid3 pid2 pid1 pid0 en pidp pidn ib_pid vdd 0 pi
xpie ph0 ph90 ph180 ph270 pie6 pie5 pie4 pie3 pie2 pie1 pie0 en piep pien ib_pie vdd 0 pi
xdcc pidp pidn clk clkb en ib_dcc vdd 0 dcc
xdcce piep pien eclk eclkb en ib_dcce vdd 0 dcc

* estimated wire, 10 fF on each net between blocks
cw_ph0 ph0 0 10f
cw_ph90 ph90 0 10f
cw_ph180 ph180 0 10f
cw_ph270 ph270 0 10f
cw_pidp pidp 0 10f
cw_pidn pidn 0 10f
cw_piep piep 0 10f
cw_pien pien 0 10f

* estimated slicer clock load a phase, as in the dcc bench
cclk clk 0 100f
cclkb clkb 0 100f
ceclk eclk 0 100f
ceclkb eclkb 0 100f

.control
set num_threads=1
set numdgt=15

* only the written nodes are kept, because four of these decks run side by side
save ckp ckn clk clkb eclk eclkb en
run
set wr_singlescale
set wr_vecnames
let ck = v(ckp) - v(ckn)
wrdata pi_carry.txt ck v(clk) v(clkb) v(eclk) v(eclkb) v(en)
.endc
.end
