* rx_lane: PRBS7 from the bench transmitter through a channel to the demux outputs
.include setup.spice
.include stimulus.spice

* the 100 nF coupling capacitors need a looser current tolerance than the default 1 pA, and the operating
* point needs a path to ground at the demux's dynamic nodes, which float while the clocks are static
* the default sparse solver: klu's operating point failed at ss (gmin stepping stalled at an esd diode)
* 10 Mohm shunts, because gmin and source stepping both failed at ss with 1 Gohm once the interpolators had
* their code latches, and with 100 Mohm once each blend bit had latches for both sides; their current is part
* of the supply current that the energy row reads
.options abstol=1e-10 rshunt=1e7

vdd vdd 0 {vdd}

* bench transmitter, 50 ohm a side, 200 fF of pad and esd
rtxp txpe txp 50
rtxn txne txn 50
ctxp txp 0 200f
ctxn txn 0 200f
xch txp txn padp padn channel

* bench clock, 50 ohm a side, and reference current
rckp ckpe ckp 50
rckn ckne ckn 50
iref vdd iref 50u

xlane padp padn ckp ckn iref cal en rstb ctle3 ctle2 ctle1 ctle0
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trde6 trde5 trde4 trde3 trde2 trde1 trde0 trdo6 trdo5 trdo4 trdo3 trdo2 trdo1 trdo0
+ tree6 tree5 tree4 tree3 tree2 tree1 tree0 treo6 treo5 treo4 treo3 treo2 treo1 treo0
+ thr4 thr3 thr2 thr1 thr0
+ pid6 pid5 pid4 pid3 pid2 pid1 pid0 pie6 pie5 pie4 pie3 pie2 pie1 pie0
+ trxe6 trxe5 trxe4 trxe3 trxe2 trxe1 trxe0 trxo6 trxo5 trxo4 trxo3 trxo2 trxo1 trxo0
+ qde0 qde1 qde2 qde3 qdo0 qdo1 qdo2 qdo3 qee0 qee1 qee2 qee3 qeo0 qeo1 qeo2 qeo3
+ qxe0 qxe1 qxe2 qxe3 qxo0 qxo1 qxo2 qxo3 word_clk vdd 0 rx_lane

* demux outputs into the logic's first flops and their wiring, and its clock tree (estimated)
cq_de0 qde0 0 13f
cq_de1 qde1 0 13f
cq_de2 qde2 0 13f
cq_de3 qde3 0 13f
cq_do0 qdo0 0 13f
cq_do1 qdo1 0 13f
cq_do2 qdo2 0 13f
cq_do3 qdo3 0 13f
cq_ee0 qee0 0 13f
cq_ee1 qee1 0 13f
cq_ee2 qee2 0 13f
cq_ee3 qee3 0 13f
cq_eo0 qeo0 0 13f
cq_eo1 qeo1 0 13f
cq_eo2 qeo2 0 13f
cq_eo3 qeo3 0 13f
cq_xe0 qxe0 0 13f
cq_xe1 qxe1 0 13f
cq_xe2 qxe2 0 13f
cq_xe3 qxe3 0 13f
cq_xo0 qxo0 0 13f
cq_xo1 qxo1 0 13f
cq_xo2 qxo2 0 13f
cq_xo3 qxo3 0 13f
cq_word word_clk 0 40f

.control
set num_threads=1
set numdgt=15

* every latch node of the four demux4 and the divider, for their held excursion beyond the rails
set latches = ( )
foreach block xdmde xdmdo xdmee xdmeo xdmxe xdmxo
  foreach node dn r xm x ym ys yn q2m q0m q0s q3m q1m q1s
    set latches = ( $latches xlane.{$block}.{$node} )
  end
end
foreach half de do ee eo xe xo
  set latches = ( $latches q{$half}0 q{$half}1 q{$half}2 q{$half}3 )
end
foreach node m2 s2 m4 s4 m8 s8
  set latches = ( $latches xlane.xdiv.{$node} )
end

* only the nodes written below are kept: storing all of them took 5% more CPU (30 ns of the ss deck)
set written = ( padp padn xlane.sep xlane.sen xlane.sop xlane.son xlane.clk xlane.clkb ckp ckn word_clk )
set written = ( $written xlane.dep xlane.dop xlane.xdmde.y xlane.xdmdo.y xlane.clk_div2 xlane.clk_div4 xlane.eclk xlane.xep xlane.xop )
save $written $latches vdd#branch
run
let pad = v(padp) - v(padn)
let even = v(xlane.sep) - v(xlane.sen)
let odd = v(xlane.sop) - v(xlane.son)
let clk = v(xlane.clk)
let clkb = v(xlane.clkb)
let supply = -i(vdd)
let ck = v(ckp) - v(ckn)
set wr_singlescale
set wr_vecnames
wrdata lane.txt pad even odd clk clkb ck supply v(word_clk) v(qde0) v(qde1) v(qde2) v(qde3) v(qdo0) v(qdo1) v(qdo2) v(qdo3)
+ v(xlane.dep) v(xlane.dop) v(xlane.xdmde.r) v(xlane.xdmdo.r) v(xlane.xdmde.x) v(xlane.xdmde.y) v(xlane.xdmdo.x) v(xlane.xdmdo.y)
+ v(xlane.clk_div2) v(xlane.clk_div4)
+ v(qxe0) v(qxe1) v(qxe2) v(qxe3) v(qxo0) v(qxo1) v(qxo2) v(qxo3) v(xlane.eclk) v(xlane.xep) v(xlane.xop)
wrdata latch.txt $latches
rusage traniter tranpoints equations
.endc
.end
