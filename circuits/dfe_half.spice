* dfe_half: one half of the half-rate dfe, summer and data slicer (the tap-1 path)

.subckt dfe_half inp inn d1p d1n clk outp outn qp qn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias_sum ibias_sl vdd vss

* tap 2 is this half's own decision, still held from bit n-2
xsum inp inn d1p d1n qp qn outp outn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ibias_sum vdd vss summer

* the data slicer's threshold dac is unused
xsl outp outn clk qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vss vss vss vss vss ibias_sl vdd vss slicer

.ends dfe_half
