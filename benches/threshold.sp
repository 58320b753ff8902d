* error slicer threshold against its thr and trim codes, from input ramps
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_n1 ib_n2 ib_sl ib_n3 ib_n4 ib_n5 ib_n6 ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rn0 ib_n0 0 1k
rn1 ib_n1 0 1k
rn2 ib_n2 0 1k
rn3 ib_n3 0 1k
rn4 ib_n4 0 1k
rn5 ib_n5 0 1k
rn6 ib_n6 0 1k

* clock: bench edge through 50 ohm into a cmos driver
rck cke ckd 50
xdrvn clk ckd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdrvp clk ckd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
cw_clk clk 0 10f

* differential ramp from start at rate volts a second, around the common mode from the stimulus
.param start=0 rate=0
vsp sp 0 pwl(0 {common + start/2} 1u {common + (start + rate*1u)/2})
vsn sn 0 pwl(0 {common - start/2} 1u {common - (start + rate*1u)/2})

* summer-like source: 540 ohm rppd a side with a data slicer's input and wiring (estimated)
xrp sp inp 0 rppd w=1u l=2u
xrn sn inn 0 rppd w=1u l=2u
cw_inp inp 0 20f
cw_inn inn 0 20f

* thr code and signed trim code (sign and magnitude, bit 6 set lowers the threshold)
.param code=0 trim=0
vthr4 thr4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vthr3 thr3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vthr2 thr2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vthr1 thr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vthr0 thr0 0 {vdd*(code-2*floor(code/2))}
vtrim6 trim6 0 {trim < 0 ? vdd : 0}
vtrim5 trim5 0 {vdd*(floor(abs(trim)/32)-2*floor(abs(trim)/64))}
vtrim4 trim4 0 {vdd*(floor(abs(trim)/16)-2*floor(abs(trim)/32))}
vtrim3 trim3 0 {vdd*(floor(abs(trim)/8)-2*floor(abs(trim)/16))}
vtrim2 trim2 0 {vdd*(floor(abs(trim)/4)-2*floor(abs(trim)/8))}
vtrim1 trim1 0 {vdd*(floor(abs(trim)/2)-2*floor(abs(trim)/4))}
vtrim0 trim0 0 {vdd*(abs(trim)-2*floor(abs(trim)/2))}

xdut inp inn clk qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0 thr4 thr3 thr2 thr1 thr0 ib_sl vdd 0 slicer
cw_qp qp 0 30f
cw_qn qn 0 30f

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* Each case runs twice: a coarse ramp over the whole range finds the first decision of one, and a slow ramp
* through that region gives the data. Every vector is declared before the first analysis.
let thrs = vector(7) * 0
let trims = vector(7) * 0
let thrs[1] = 8
let thrs[2] = 16
let thrs[3] = 24
let thrs[4] = 31
let trims[5] = 32
let trims[6] = -32
let period = 1.6e-9
let low = -0.12
let high = 0.72
let coarse = 0.02
let fine = 0.0015
let settle = 5e-9
let k = 0
let tcode = 0
let trcode = 0
let rate = 0
let begin = 0
let stop = 0
let first = 0
let found = 0

while k < 7
  let tcode = thrs[k]
  let trcode = trims[k]
  alterparam code = $&tcode
  alterparam trim = $&trcode

  * coarse pass
  let rate = coarse / period
  let begin = low - rate * settle
  let stop = settle + (high - low) / rate
  alterparam start = $&begin
  alterparam rate = $&rate
  reset
  tran 5p $&stop 0 20p
  let first = vecmin(time + 1 - (v(qp) gt v(qn)) * (time gt settle))
  let found = high
  if first < stop
    let found = begin + rate * first
  end
  destroy

  * slow pass from two coarse steps below the first one to a quarter step above it
  let rate = fine / period
  let begin = found - 2 * coarse - rate * settle
  let stop = settle + 2.25 * coarse / rate
  alterparam start = $&begin
  alterparam rate = $&rate
  reset
  tran 5p $&stop 0 20p
  let vin = v(sp) - v(sn)
  let q = v(qp) - v(qn)
  wrdata threshold_{$&tcode}_{$&trcode}.txt vin q v(clk)
  destroy
  let k = k + 1
end
.endc
.end
