* dcc: the clock path of rx_lane from en, with the data path at rest
.include setup.spice
.include stimulus.spice

* run twice: the ramp, with no operating point (the supply and the reference current ramp from zero, because the
* operating point of rx_lane whole failed at ss), keeps its last points and writes every node to state.raw; the
* run from en holds every node at that state for its operating point (.ic) and saves only the clocks (.save in
* its stimulus); klu then gave the sparse solver's clk edges to 1e-6 ps at a tenth less cpu (tt, 45%)
.options klu

* bench clock, 50 ohm a side
rckp ckpe ckp 50
rckn ckne ckn 50

* pads left to the termination, so the lane carries every clock load of its own
xlane padp padn ckp ckn iref cal en rstb ctle3 ctle2 ctle1 ctle0
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trde6 trde5 trde4 trde3 trde2 trde1 trde0 trdo6 trdo5 trdo4 trdo3 trdo2 trdo1 trdo0
+ tree6 tree5 tree4 tree3 tree2 tree1 tree0 treo6 treo5 treo4 treo3 treo2 treo1 treo0
+ thr4 thr3 thr2 thr1 thr0
+ pid6 pid5 pid4 pid3 pid2 pid1 pid0 pie6 pie5 pie4 pie3 pie2 pie1 pie0
+ trxe6 trxe5 trxe4 trxe3 trxe2 trxe1 trxe0 trxo6 trxo5 trxo4 trxo3 trxo2 trxo1 trxo0
+ qde0 qde1 qde2 qde3 qdo0 qdo1 qdo2 qdo3 qee0 qee1 qee2 qee3 qeo0 qeo1 qeo2 qeo3
+ qxe0 qxe1 qxe2 qxe3 qxo0 qxo1 qxo2 qxo3 word_clk vdd 0 rx_lane

* the logic's clock tree on word_clk (estimated, as in the lane bench)
cq_word word_clk 0 40f

.control
set num_threads=1
set numdgt=15
run
set wr_singlescale
set wr_vecnames
wrdata dcc.txt v(xlane.clk) v(xlane.clkb) v(xlane.eclk) v(xlane.eclkb) v(en) v(xlane.xqgen.vc) v(xlane.xdcc.vc) v(xlane.xdcce.vc)
set filetype=ascii
write state.raw
.endc
.end
