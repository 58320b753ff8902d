* summer saturation margins with the pads held at the ends of their swing, end codes of ctle and taps
.include setup.spice
.include stimulus.spice

.param polarity=1 code=0 taps=0

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sum ib_sl1 ib_sl2 ib_n1 ib_n2 ib_n3 ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rdcc ib_dcc 0 1k

* pads at vcm +/- pad_swing, as a long run of ones or zeros leaves them
vpadp padp vcm {polarity*pad_swing}
vpadn padn vcm {-polarity*pad_swing}

xterm padp padn vcm vdd 0 rx_term
xctle padp padn vcm ctp ctn 0 c3 c2 c1 c0 ib_ctle vdd 0 ctle
cw_ctp ctp 0 20f
cw_ctn ctn 0 20f

vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

* tap decisions follow the pads, every tap bit follows taps
vd1p d1p 0 {vdd*(polarity>0)}
vd1n d1n 0 {vdd*(polarity<0)}
vd2p d2p 0 {vdd*(polarity>0)}
vd2n d2n 0 {vdd*(polarity<0)}
vtap tap 0 {vdd*taps}

xsum ctp ctn d1p d1n d2p d2n outp outn tap tap tap tap tap tap tap tap tap tap tap ib_sum vdd 0 summer
cw_outp outp 0 10f
cw_outn outn 0 10f
xsl1 outp outn 0 q1p q1n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl1 vdd 0 slicer
xsl2 outp outn 0 q2p q2n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sl2 vdd 0 slicer

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* vds - vdsat of the main tail, the main pair and every dac source, one file per operating point
foreach polarity 1 -1
  foreach code 0 15
    foreach taps 0 1
      alterparam polarity=$polarity
      alterparam code=$code
      alterparam taps=$taps
      reset
      op
      let tail = v(xsum.tail) - @n.xsum.xtail.nsg13_lv_nmos[vdss]
      let pair_p = v(outn) - v(xsum.tail) - @n.xsum.xmp.nsg13_lv_nmos[vdss]
      let pair_n = v(outp) - v(xsum.tail) - @n.xsum.xmn.nsg13_lv_nmos[vdss]
      let dac1_0 = v(xsum.s1_0) - @n.xsum.xc1_0.nsg13_lv_nmos[vdss]
      let dac1_1 = v(xsum.s1_1) - @n.xsum.xc1_1.nsg13_lv_nmos[vdss]
      let dac1_2 = v(xsum.s1_2) - @n.xsum.xc1_2.nsg13_lv_nmos[vdss]
      let dac1_3 = v(xsum.s1_3) - @n.xsum.xc1_3.nsg13_lv_nmos[vdss]
      let dac1_4 = v(xsum.s1_4) - @n.xsum.xc1_4.nsg13_lv_nmos[vdss]
      let dac1_5 = v(xsum.s1_5) - @n.xsum.xc1_5.nsg13_lv_nmos[vdss]
      let dac2_0 = v(xsum.s2_0) - @n.xsum.xc2_0.nsg13_lv_nmos[vdss]
      let dac2_1 = v(xsum.s2_1) - @n.xsum.xc2_1.nsg13_lv_nmos[vdss]
      let dac2_2 = v(xsum.s2_2) - @n.xsum.xc2_2.nsg13_lv_nmos[vdss]
      let dac2_3 = v(xsum.s2_3) - @n.xsum.xc2_3.nsg13_lv_nmos[vdss]
      let dac2_4 = v(xsum.s2_4) - @n.xsum.xc2_4.nsg13_lv_nmos[vdss]
      let cm = (v(outp) + v(outn))/2
      wrdata op_{$polarity}_{$code}_{$taps}.txt tail pair_p pair_n dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 cm
    end
  end
end
.endc
.end
