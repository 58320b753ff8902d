* ctle: peaking at the end codes, feed-through with cal asserted, headroom and output common mode

.param code=15 swing=0 rsource=50 cal=0

vdd vdd 0 {vdd}
vsense vdd vddctle 0
iref vdd iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_slde ib_sldo ib_slee ib_sleo ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rsume ib_sume 0 1k
rsumo ib_sumo 0 1k
rslde ib_slde 0 1k
rsldo ib_sldo 0 1k
rslee ib_slee 0 1k
rsleo ib_sleo 0 1k
rdcc ib_dcc 0 1k

* bench source, 50 ohm a side around vcm as the coupling capacitors hold it
* the operating points shrink rsource to pin the pads at exactly vcm +/- 200 mV
emid mid 0 vcm 0 1
vsrcp srcp mid dc {0.2*swing} ac 0.5 pulse(-0.4 0.4 0.2n 100p 100p 700p 1.6n)
vsrcn srcn mid dc {-0.2*swing} ac 0.5 180 pulse(0.4 -0.4 0.2n 100p 100p 700p 1.6n)
rsrcp srcp padp {rsource}
rsrcn srcn padn {rsource}

xterm padp padn vcm vdd 0 rx_term
xctle padp padn vcm outp outn cal c3 c2 c1 c0 ib_ctle vddctle 0 ctle

* two summer main-pair gates, estimated at 25 fF each, and estimated wiring
cgatep outp 0 50f
cgaten outn 0 50f
cwirep outp 0 20f
cwiren outn 0 20f

vcal cal 0 {vdd*cal}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
set num_threads=1

* peaking, 625 MHz over 1 MHz, pads to output
* three linear points from 1 MHz to 1.249 GHz put the second at exactly 625 MHz
alterparam code=15
reset
ac lin 3 1e6 1.249e9
let gain = mag(v(outp)-v(outn))/mag(v(padp)-v(padn))
let peaking_top_db = db(gain[1]/gain[0])
let gain_top_625 = gain[1]
print peaking_top_db
print gain_top_625
alterparam code=0
reset
ac lin 3 1e6 1.249e9
let gain = mag(v(outp)-v(outn))/mag(v(padp)-v(padn))
let peaking_bottom_db = db(gain[1]/gain[0])
print peaking_bottom_db

* feed-through with cal asserted, top code, after 4 ns of settling
alterparam code=15
alterparam cal=1
reset
tran 2p 12n
let out = v(outp)-v(outn)
linearize out
let settled = out[2000,6000]
let feedthrough_cal_mv = 1e3*(vecmax(settled)-vecmin(settled))
print feedthrough_cal_mv
alterparam cal=0

* output common mode and supply, pads at vcm
alterparam rsource=0.001
alterparam swing=0
reset
op
let output_cm_v = (v(outp)+v(outn))/2
let supply_ma = 1e3*i(vsense)
print output_cm_v
print supply_ma

* saturation margin of tails and pair, pads at vcm +/- 200 mV, end codes
foreach end 15 0
  foreach polarity 1 -1
    alterparam code=$end
    alterparam swing=$polarity
    reset
    op
    let tailp = v(xctle.sp) - @n.xctle.xtailp.nsg13_lv_nmos[vdss]
    let tailn = v(xctle.sn) - @n.xctle.xtailn.nsg13_lv_nmos[vdss]
    let pairp = v(outn) - v(xctle.sp) - @n.xctle.xpairp.nsg13_lv_nmos[vdss]
    let pairn = v(outp) - v(xctle.sn) - @n.xctle.xpairn.nsg13_lv_nmos[vdss]
    let tails = (tailp lt tailn)*tailp + (tailp ge tailn)*tailn
    let pairs = (pairp lt pairn)*pairp + (pairp ge pairn)*pairn
    let margin = (tails lt pairs)*tails + (tails ge pairs)*pairs
    set margin_{$end}_{$polarity} = $&margin
  end
end
let plus = $margin_15_1
let minus = $margin_15_-1
let sat_margin_top_mv = 1e3*((plus lt minus)*plus + (plus ge minus)*minus)
let plus = $margin_0_1
let minus = $margin_0_-1
let sat_margin_bottom_mv = 1e3*((plus lt minus)*plus + (plus ge minus)*minus)
print sat_margin_top_mv
print sat_margin_bottom_mv
.endc
.end
