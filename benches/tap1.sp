* tap-1 loop: both dfe halves wired as in the lane, clocked through the dcc
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_sume ib_sumo ib_slde ib_sldo ib_slee ib_sleo ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn0 ib_n0 0 1k

* bench clock, 50 ohm a side
rckp ckpe ckp 50
rckn ckne ckn 50
xdcc ckp ckn clk clkb en ib_dcc vdd 0 dcc

* even half driven with alternating bits, odd half at rest, so the odd summer moves only by tap 1
rinep inep_src inep 200
rinen inen_src inen 200
rinop vcm_in inop 200
rinon vcm_in inon 200
vcm_in vcm_in 0 {0.8*vdd}

xeven inep inen dop don clk sep sen dep den
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0
+ 0 0 0 0 0 0 0 ib_sume ib_slde vdd 0 dfe_half
xodd inop inon dep den clkb sop son dop don
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0
+ 0 0 0 0 0 0 0 ib_sumo ib_sldo vdd 0 dfe_half

* the lane's other loads: error slicers, and the top level's estimated wires as in rx_lane (the crossing
* between the halves, and the route on to each demux on the p side)
xerre sep sen clk eep een 0 0 0 0 0 0 0 0 0 0 0 0 ib_slee vdd 0 slicer
xerro sop son clkb eop eon 0 0 0 0 0 0 0 0 0 0 0 0 ib_sleo vdd 0 slicer
cw_dep dep 0 15f
cw_den den 0 10f
cw_dop dop 0 15f
cw_don don 0 10f
cw_sep sep 0 5f
cw_sen sen 0 5f
cw_sop sop 0 5f
cw_son son 0 5f
cw_clk clk 0 100f
cw_clkb clkb 0 100f

.control
set num_threads=1
set numdgt=15
run
set wr_singlescale
set wr_vecnames
let odd = v(sop) - v(son)
wrdata tap1.txt odd v(clk) v(dep)
.endc
.end
