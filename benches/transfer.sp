* large-signal dc transfer of the front end: pads to ctle output to summer output, taps off
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sum ib_sl1 ib_sl2 ib_n1 ib_n2 ib_n3 ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rdcc ib_dcc 0 1k

* pads moved apart about vcm, as a long run leaves them behind the coupling capacitors
vpadp padp vcm 0
epadn padn vcm padp vcm -1

xterm padp padn vcm vdd 0 rx_term
xctle padp padn vcm ctp ctn 0 c3 c2 c1 c0 ib_ctle vdd 0 ctle
cw_ctp ctp 0 20f
cw_ctn ctn 0 20f

vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

* loads as in the pulse deck: one dfe half with taps off and its clock low, and the error slicer
vd1p d1p 0 0
vd1n d1n 0 {vdd}
xdfe ctp ctn d1p d1n 0 outp outn q1p q1n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_sum ib_sl1 vdd 0 dfe_half
.nodeset v(q1p)={vdd} v(q1n)=0
cw_outp outp 0 5f
cw_outn outn 0 5f
xsl2 outp outn 0 q2p q2n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl2 vdd 0 slicer

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* each pad 300 mV either side of vcm, 1.5 times the transmitter's full level
dc vpadp -0.3 0.3 0.005
let pad = v(padp) - v(padn)
let ctle = v(ctp) - v(ctn)
let out = v(outp) - v(outn)
wrdata transfer.txt pad ctle out
.endc
.end
