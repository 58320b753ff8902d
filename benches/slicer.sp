* slicer: raw offset, trim search and trim range of one mismatch sample
.include ../circuits/bias.spice
.include ../circuits/slicer.spice

.param vid=0 negative=0 m0=0 m1=0 m2=0 m3=0 m4=0 m5=0
.param vcm={vdd - 0.28}

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_slicer ib_sldo ib_slee ib_sleo ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rspare1 ib_ctle 0 1k
rspare2 ib_sume 0 1k
rspare3 ib_sumo 0 1k
rspare4 ib_sldo 0 1k
rspare5 ib_slee 0 1k
rspare6 ib_sleo 0 1k
rspare7 ib_dcc 0 1k

* clock: bench edge through 50 ohm into a cmos driver, first rising edge at 0.4 ns
vck cke 0 pulse({vdd} 0 0.35n 100p 100p 0.7n 1.6n)
rck cke ckd 50
xdrvn clk ckd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdrvp clk ckd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
cw_clk clk 0 10f

* summer outputs: 270 ohm rppd loads, with the other slicer and the summer drains (estimated)
vsp sp 0 {vcm + vid/2}
vsn sn 0 {vcm - vid/2}
xrp sp inp 0 rppd w=2u l=1.8u
xrn sn inn 0 rppd w=2u l=1.8u
cw_inp inp 0 40f
cw_inn inn 0 40f

* codes, threshold dac unused as in the data slicers
vtrim0 trim0 0 {m0*vdd}
vtrim1 trim1 0 {m1*vdd}
vtrim2 trim2 0 {m2*vdd}
vtrim3 trim3 0 {m3*vdd}
vtrim4 trim4 0 {m4*vdd}
vtrim5 trim5 0 {m5*vdd}
vtrim6 trim6 0 {negative*vdd}

xdut inp inn clk qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 ib_slicer vdd 0 slicer

* tap pairs of both summers, the demux and wiring (estimated)
cw_qp qp 0 30f
cw_qn qn 0 30f

.control
set num_threads=1
* Every step clocks two edges at a fixed input and reads the sr latch at the end, 0.2 ns after the second
* decision's clock falls (read at 3.6 ns, the 63 runs of tt, ss and ff gave the same figures).
* qp above qn means the input is above the threshold.

* Loop variables are declared before the first analysis. A let after an analysis would create
* them in that analysis's plot, where the next run no longer finds them.
let code = 0
let vtest = 0
let low = 0
let high = 0
let k = 0
let raw = 0
let clow = 0
let chigh = 0
let mag = 0
let negcode = 0
let bit = 0
let j = 0
let nhalve = 0
let attempt = 0
let moved_low = 0
let moved_high = 0
let codes = vector(5)
let thresholds = vector(5)
let wlow = vector(5)
let whigh = vector(5)
let halvings = vector(5)

* trim search at zero input: largest signed code that still decides high, 7 halvings over -63..63
alterparam vid = 0
let clow = -64
let chigh = 64
let k = 0
while k < 7
  let code = floor((clow + chigh) / 2)
  let mag = abs(code)
  let negcode = code lt 0
  alterparam negative = $&negcode
  let bit = mag - 2 * floor(mag / 2)
  alterparam m0 = $&bit
  let bit = floor(mag / 2) - 2 * floor(mag / 4)
  alterparam m1 = $&bit
  let bit = floor(mag / 4) - 2 * floor(mag / 8)
  alterparam m2 = $&bit
  let bit = floor(mag / 8) - 2 * floor(mag / 16)
  alterparam m3 = $&bit
  let bit = floor(mag / 16) - 2 * floor(mag / 32)
  alterparam m4 = $&bit
  let bit = floor(mag / 32) - 2 * floor(mag / 64)
  alterparam m5 = $&bit
  reset
  tran 2p 3.0n 0 10p
  let last = length(time) - 1
  if v(qp)[last] > v(qn)[last]
    let clow = code
  else
    let chigh = code
  end
  let k = k + 1
end

* thresholds: the raw one at code 0, the two codes around the flip and both ends of the range. Each search
* halves a window that the trim search bounds (the code below the flip decides high at zero input, the one
* above it low), on the grid of 11 halvings of +-128 mV, so to the same 0.125 mV; a search whose result
* touches its window's edge runs those 11 halvings again
let codes[0] = 0
let wlow[0] = -0.016
let whigh[0] = 0.016
let halvings[0] = 8
let codes[1] = clow
let wlow[1] = -0.004
let whigh[1] = 0
let halvings[1] = 5
let codes[2] = clow + 1
let wlow[2] = 0
let whigh[2] = 0.004
let halvings[2] = 5
let codes[3] = 63
let wlow[3] = 0
let whigh[3] = 0.128
let halvings[3] = 10
let codes[4] = -63
let wlow[4] = -0.128
let whigh[4] = 0
let halvings[4] = 10
let j = 0
while j < 5
  let code = codes[j]
  if code > 63
    let code = 63
  end
  if code < -63
    let code = -63
  end
  let mag = abs(code)
  let negcode = code lt 0
  alterparam negative = $&negcode
  let bit = mag - 2 * floor(mag / 2)
  alterparam m0 = $&bit
  let bit = floor(mag / 2) - 2 * floor(mag / 4)
  alterparam m1 = $&bit
  let bit = floor(mag / 4) - 2 * floor(mag / 8)
  alterparam m2 = $&bit
  let bit = floor(mag / 8) - 2 * floor(mag / 16)
  alterparam m3 = $&bit
  let bit = floor(mag / 16) - 2 * floor(mag / 32)
  alterparam m4 = $&bit
  let bit = floor(mag / 32) - 2 * floor(mag / 64)
  alterparam m5 = $&bit
  let low = wlow[j]
  let high = whigh[j]
  let nhalve = halvings[j]
  let attempt = 0
  while attempt < 2
    let moved_low = 0
    let moved_high = 0
    let k = 0
    while k < nhalve
      let vtest = (low + high) / 2
      alterparam vid = $&vtest
      reset
      tran 2p 3.0n 0 10p
      let last = length(time) - 1
      if v(qp)[last] > v(qn)[last]
        let high = vtest
        let moved_high = 1
      else
        let low = vtest
        let moved_low = 1
      end
      let k = k + 1
    end
    let attempt = attempt + 1
    if moved_low = 1 and moved_high = 1
      let attempt = 2
    else
      let low = -0.128
      let high = 0.128
      let nhalve = 11
    end
  end
  let thresholds[j] = (low + high) / 2
  let j = j + 1
end
let raw = thresholds[0]

* figures in mV, magnitudes
let residual = 1000 * min(abs(thresholds[1]), abs(thresholds[2]))
let raw_mv = 1000 * abs(raw)
let range_mv = 1000 * min(thresholds[3] - raw, raw - thresholds[4])
let step_mv = 1000 * (thresholds[3] - thresholds[4]) / 126
let trim_code = clow
if abs(thresholds[2]) < abs(thresholds[1])
  let trim_code = clow + 1
end
echo "residual_offset_mv = $&residual"
echo "raw_offset_mv = $&raw_mv"
echo "trim_range_mv = $&range_mv"
echo "trim_step_mv = $&step_mv"
echo "trim_code = $&trim_code"
.endc
.end
