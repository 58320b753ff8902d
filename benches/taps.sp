* summer tap weights and output common mode against the tap codes
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sum ib_sl1 ib_sl2 ib_n1 ib_n2 ib_n3 ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rdcc ib_dcc 0 1k

* front end at rest, pads held by the termination alone
xterm padp padn vcm vdd 0 rx_term
xctle padp padn vcm ctp ctn 0 c3 c2 c1 c0 ib_ctle vdd 0 ctle
cw_ctp ctp 0 20f
cw_ctn ctn 0 20f

* decisions of both taps, +1 or -1 from the parameter sign
.param sign=1
vd1p d1p 0 {vdd*(sign>0)}
vd1n d1n 0 {vdd*(sign<0)}
vd2p d2p 0 {vdd*(sign>0)}
vd2n d2n 0 {vdd*(sign<0)}

* tap codes from two swept sources, a digital bench generator
vcode1 code1 0 0
vcode2 code2 0 0
bt1_5 t1_5 0 v = {vdd}*(floor(v(code1)/32+1e-3) - 2*floor(v(code1)/64+1e-3))
bt1_4 t1_4 0 v = {vdd}*(floor(v(code1)/16+1e-3) - 2*floor(v(code1)/32+1e-3))
bt1_3 t1_3 0 v = {vdd}*(floor(v(code1)/8+1e-3) - 2*floor(v(code1)/16+1e-3))
bt1_2 t1_2 0 v = {vdd}*(floor(v(code1)/4+1e-3) - 2*floor(v(code1)/8+1e-3))
bt1_1 t1_1 0 v = {vdd}*(floor(v(code1)/2+1e-3) - 2*floor(v(code1)/4+1e-3))
bt1_0 t1_0 0 v = {vdd}*(floor(v(code1)+1e-3) - 2*floor(v(code1)/2+1e-3))
bt2_4 t2_4 0 v = {vdd}*(floor(v(code2)/16+1e-3) - 2*floor(v(code2)/32+1e-3))
bt2_3 t2_3 0 v = {vdd}*(floor(v(code2)/8+1e-3) - 2*floor(v(code2)/16+1e-3))
bt2_2 t2_2 0 v = {vdd}*(floor(v(code2)/4+1e-3) - 2*floor(v(code2)/8+1e-3))
bt2_1 t2_1 0 v = {vdd}*(floor(v(code2)/2+1e-3) - 2*floor(v(code2)/4+1e-3))
bt2_0 t2_0 0 v = {vdd}*(floor(v(code2)+1e-3) - 2*floor(v(code2)/2+1e-3))

xsum ctp ctn d1p d1n d2p d2n outp outn t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 ib_sum vdd 0 summer
cw_outp outp 0 10f
cw_outn outn 0 10f
xsl1 outp outn 0 q1p q1n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl1 vdd 0 slicer
xsl2 outp outn 0 q2p q2n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl2 vdd 0 slicer

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  alterparam sign = $sign
  reset
  dc vcode1 0 63 1
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2
  wrdata tap1_{$sign}.txt out cm
  dc vcode2 0 31 1
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2
  wrdata tap2_{$sign}.txt out cm
  alter vcode2 dc = 31
  dc vcode1 63 63 1
  let cm = (v(outp) + v(outn))/2
  wrdata full_{$sign}.txt cm
  alter vcode2 dc = 0
end
.endc
.end
