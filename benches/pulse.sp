* pulse response at the slicer and edge slicer inputs: transmitter, channel, rx_term, ctle, summer and the slicer loads
.include setup.spice
.include stimulus.spice

* the 100 nF coupling capacitors need a looser current tolerance than the default 1 pA
.options abstol=1e-10

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sum ib_sl1 ib_sl2 ib_n1 ib_n2 ib_n3 ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rdcc ib_dcc 0 1k

* transmitter, 50 ohm a side, 200 fF of pad and esd
rtxp txpe txp 50
rtxn txne txn 50
ctxp txp 0 200f
ctxn txn 0 200f
xch txp txn padp padn channel

xterm padp padn vcm vdd 0 rx_term
xctle padp padn vcm ctp ctn 0 c3 c2 c1 c0 ib_ctle vdd 0 ctle
cw_ctp ctp 0 20f
cw_ctn ctn 0 20f

* ctle code from the parameter code
.param code=0
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

* one dfe half with taps off and its clock low, as drawn, and the error slicer on its outputs
vd1p d1p 0 0
vd1n d1n 0 {vdd}
xdfe ctp ctn d1p d1n 0 outp outn q1p q1n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_sum ib_sl1 vdd 0 dfe_half
cw_outp outp 0 5f
cw_outn outn 0 5f
xsl2 outp outn 0 q2p q2n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl2 vdd 0 slicer

* both edge slicers on the ctle outputs, clocks low
xedgee ctp ctn 0 xep xen 0 0 0 0 0 0 0 0 0 0 0 0 ib_x5 vdd 0 slicer
xedgeo ctp ctn 0 xop xon 0 0 0 0 0 0 0 0 0 0 0 0 ib_x6 vdd 0 slicer

* both sr latches are held set through the operating point, so tap 2's idle pair is not at mid rail
* and neither latch flips during the baseline, as they did at ff under a nodeset
.ic v(q1p)={vdd} v(q1n)=0 v(q2p)={vdd} v(q2n)=0 v(xep)={vdd} v(xen)=0 v(xop)={vdd} v(xon)=0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
* codes first to last, from the stimulus
let code = first
while code <= last
  alterparam code = $&code
  reset
  run
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2
  let pad = v(padp) - v(padn)
  let ctle = v(ctp) - v(ctn)
  wrdata pulse_{$&code}.txt out cm pad ctle
  destroy
  let code = code + 1
end
.endc
.end
