* clock path: bench clock through dcc to the slicers, demux and dividers
.include setup.spice
.include stimulus.spice

* the operating point needs a path to ground at the demux's dynamic nodes, which float while the clocks are static
.options rshunt=1e9

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_n1 ib_n2 ib_sl1 ib_sl2 ib_sl3 ib_sl4 ib_dcc vdd 0 bias
rn0 ib_n0 0 1k
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k

* bench clock, 50 ohm a side
rckp ckpe ckp 50
rckn ckne ckn 50
xdcc ckp ckn clk clkb en ib_dcc vdd 0 dcc

* the lane's clock loads: four slicers, four demux and the dividers, data at rest
vinp inp 0 0.9
vinn inn 0 0.85
xsl1 inp inn clk d1p d1n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl1 vdd 0 slicer
xsl2 inp inn clk d2p d2n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl2 vdd 0 slicer
xsl3 inp inn clkb d3p d3n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl3 vdd 0 slicer
xsl4 inp inn clkb d4p d4n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl4 vdd 0 slicer
xdm1 d1p clk clk clk_div2 clk_div4 q10 q11 q12 q13 vdd 0 demux4
xdm2 d3p clkb clk clk_div2 clk_div4 q30 q31 q32 q33 vdd 0 demux4
xdm3 d2p clk clk clk_div2 clk_div4 q20 q21 q22 q23 vdd 0 demux4
xdm4 d4p clkb clk clk_div2 clk_div4 q40 q41 q42 q43 vdd 0 demux4
xdiv clk clkb rstb clk_div2 clk_div4 word_clk vdd 0 clkdiv
cw_clk clk 0 60f
cw_clkb clkb 0 60f
cw_div2 clk_div2 0 25f
cw_div4 clk_div4 0 25f
cw_word word_clk 0 40f

.control
set num_threads=1
set numdgt=15
run
set wr_singlescale
set wr_vecnames
let ck = v(ckp) - v(ckn)
wrdata clock.txt ck v(clk) v(clkb) v(en)
.endc
.end
