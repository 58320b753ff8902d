* qgen: delay-locked line from a static bench clock, input duty set by duty_in

.param duty_in=0.5
.param period=1.6n
.param edge=100p
.param clock_start=1n
.param en_time=5n
.param stop=70n

* the operating point needs a path to ground at the detector's stacked nodes, which float while the clock is static
.options rshunt=1e9

* supplies, bias cell on its own rail so that the qgen current reads alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vddb iref 50u
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib_qgen ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vddb 0 bias
rb0 ib0 0 1k
rb1 ib1 0 1k
rb2 ib2 0 1k
rb3 ib3 0 1k
rb4 ib4 0 1k
rb5 ib5 0 1k
rb6 ib6 0 1k
rb7 ib7 0 1k

* bench clock, 800 mVppd around 0.8 V, 50 ohm a side, static low until clock_start
vckp ckpe 0 pulse(0.6 1.0 {clock_start-edge/2} {edge} {edge} {duty_in*period-edge} {period})
vckn ckne 0 pulse(1.0 0.6 {clock_start-edge/2} {edge} {edge} {duty_in*period-edge} {period})
rckp ckpe ckp 50
rckn ckne ckn 50

ven en 0 pwl(0 0 {en_time} 0 {en_time+50p} {vdd})

xqgen ckp ckn ph0 ph90 ph180 ph270 en ib_qgen vdd 0 qgen

* estimated load a phase: two interpolator inputs of 15 fF and 10 fF of wire
cph0 ph0 0 40f
cph90 ph90 0 40f
cph180 ph180 0 40f
cph270 ph270 0 40f

.tran 5p {stop} 0 10p

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
run
let supply = -i(vdd)
wrdata qgen.txt v(ph0) v(ph90) v(ph180) v(ph270) v(xqgen.ph360) v(en) v(xqgen.vc) supply
.endc
.end
