* rx_lane: pads to demux outputs, one lane

.subckt rx_lane padp padn ckp ckn iref cal en rstb ctle3 ctle2 ctle1 ctle0
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trde6 trde5 trde4 trde3 trde2 trde1 trde0 trdo6 trdo5 trdo4 trdo3 trdo2 trdo1 trdo0
+ tree6 tree5 tree4 tree3 tree2 tree1 tree0 treo6 treo5 treo4 treo3 treo2 treo1 treo0
+ thr4 thr3 thr2 thr1 thr0
+ pid6 pid5 pid4 pid3 pid2 pid1 pid0 pie6 pie5 pie4 pie3 pie2 pie1 pie0
+ trxe6 trxe5 trxe4 trxe3 trxe2 trxe1 trxe0 trxo6 trxo5 trxo4 trxo3 trxo2 trxo1 trxo0
+ qde0 qde1 qde2 qde3 qdo0 qdo1 qdo2 qdo3 qee0 qee1 qee2 qee3 qeo0 qeo1 qeo2 qeo3
+ qxe0 qxe1 qxe2 qxe3 qxo0 qxo1 qxo2 qxo3 word_clk vdd vss

* front end
xterm padp padn vcm vdd vss rx_term
xctle padp padn vcm ctp ctn cal ctle3 ctle2 ctle1 ctle0 ib_ctle vdd vss ctle

* even half samples on clk rising, odd half on clk falling; each takes tap 1 from the other
xeven ctp ctn dop don clk sep sen dep den
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trde6 trde5 trde4 trde3 trde2 trde1 trde0 ib_sume ib_slde vdd vss dfe_half
xodd ctp ctn dep den clkb sop son dop don
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trdo6 trdo5 trdo4 trdo3 trdo2 trdo1 trdo0 ib_sumo ib_sldo vdd vss dfe_half

* error slicers, threshold +dlev
xerre sep sen clk eep een tree6 tree5 tree4 tree3 tree2 tree1 tree0 thr4 thr3 thr2 thr1 thr0 ib_slee vdd vss slicer
xerro sop son clkb eop eon treo6 treo5 treo4 treo3 treo2 treo1 treo0 thr4 thr3 thr2 thr1 thr0 ib_sleo vdd vss slicer

* edge slicers on the ctle outputs, a quarter period after each data sample, no threshold and no dfe
xedgee ctp ctn eclk xep xen trxe6 trxe5 trxe4 trxe3 trxe2 trxe1 trxe0 vss vss vss vss vss ib_slxe vdd vss slicer
xedgeo ctp ctn eclkb xop xon trxo6 trxo5 trxo4 trxo3 trxo2 trxo1 trxo0 vss vss vss vss vss ib_slxo vdd vss slicer

* demux: even data retimed on clk falling; odd data on clk rising, then again on falling
xdmde dep clk clk clk_div2 clk_div4 qde0 qde1 qde2 qde3 vdd vss demux4
xdmdo dop clkb clk clk_div2 clk_div4 qdo0 qdo1 qdo2 qdo3 vdd vss demux4
xdmee eep clk clk clk_div2 clk_div4 qee0 qee1 qee2 qee3 vdd vss demux4
xdmeo eop clkb clk clk_div2 clk_div4 qeo0 qeo1 qeo2 qeo3 vdd vss demux4
* each edge sample settles 400 ps after the data sample before it and is retimed on the same clocks
xdmxe xep clk clk clk_div2 clk_div4 qxe0 qxe1 qxe2 qxe3 vdd vss demux4
xdmxo xop clkb clk clk_div2 clk_div4 qxo0 qxo1 qxo2 qxo3 vdd vss demux4

* clocks: four phases, one interpolator and one duty corrector for the data clock and one for the edge clock
xqgen ckp ckn ph0 ph90 ph180 ph270 en ib_qgen vdd vss qgen
xpid ph0 ph90 ph180 ph270 pid6 pid5 pid4 pid3 pid2 pid1 pid0 en pidp pidn ib_pid vdd vss pi
xpie ph0 ph90 ph180 ph270 pie6 pie5 pie4 pie3 pie2 pie1 pie0 en piep pien ib_pie vdd vss pi
xdcc pidp pidn clk clkb en ib_dcc vdd vss dcc
xdcce piep pien eclk eclkb en ib_dcce vdd vss dcc
xdiv clk clkb rstb clk_div2 clk_div4 word_clk vdd vss clkdiv

* bias
xbias iref ib_ctle ib_sume ib_sumo ib_slde ib_sldo ib_slee ib_sleo ib_dcc
+ ib_qgen ib_pid ib_pie ib_dcce ib_slxe ib_slxo vdd vss bias

* estimated wiring between blocks
cw_padp padp vss 10f
cw_padn padn vss 10f
cw_ctp ctp vss 20f
cw_ctn ctn vss 20f
cw_dep dep vss 15f
cw_den den vss 10f
cw_dop dop vss 15f
cw_don don vss 10f
cw_sep sep vss 5f
cw_sen sen vss 5f
cw_sop sop vss 5f
cw_son son vss 5f
cw_eep eep vss 10f
cw_eop eop vss 10f
cw_xep xep vss 10f
cw_xop xop vss 10f
cw_ph0 ph0 vss 10f
cw_ph90 ph90 vss 10f
cw_ph180 ph180 vss 10f
cw_ph270 ph270 vss 10f
cw_pidp pidp vss 10f
cw_pidn pidn vss 10f
cw_piep piep vss 10f
cw_pien pien vss 10f
cw_eclk eclk vss 30f
cw_eclkb eclkb vss 30f
cw_clk clk vss 60f
cw_clkb clkb vss 60f
cw_div2 clk_div2 vss 25f
cw_div4 clk_div4 vss 25f
cw_word word_clk vss 20f
cw_vcm vcm vss 20f
cw_ib_ctle ib_ctle vss 20f
cw_ib_sume ib_sume vss 20f
cw_ib_sumo ib_sumo vss 20f
cw_ib_slde ib_slde vss 20f
cw_ib_sldo ib_sldo vss 20f
cw_ib_slee ib_slee vss 20f
cw_ib_sleo ib_sleo vss 20f
cw_ib_dcc ib_dcc vss 20f
cw_ib_qgen ib_qgen vss 20f
cw_ib_pid ib_pid vss 20f
cw_ib_pie ib_pie vss 20f
cw_ib_dcce ib_dcce vss 20f
cw_ib_slxe ib_slxe vss 20f
cw_ib_slxo ib_slxo vss 20f
.ends rx_lane
