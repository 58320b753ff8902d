* error slicer threshold against its thr code, from a slow input ramp
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_n0 ib_n1 ib_n2 ib_sl ib_n3 ib_n4 ib_n5 ib_n6 vdd 0 bias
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

* summer-like source: 540 ohm rppd a side with a data slicer's input and wiring (estimated)
xrp sp inp 0 rppd w=1u l=2u
xrn sn inn 0 rppd w=1u l=2u
cw_inp inp 0 20f
cw_inn inn 0 20f

* thr code from the parameter code
.param code=0
vthr4 thr4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vthr3 thr3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vthr2 thr2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vthr1 thr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vthr0 thr0 0 {vdd*(code-2*floor(code/2))}

xdut inp inn clk qp qn 0 0 0 0 0 0 0 thr4 thr3 thr2 thr1 thr0 ib_sl vdd 0 slicer
cw_qp qp 0 30f
cw_qn qn 0 30f

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alterparam code = $code
  reset
  run
  let vin = v(sp) - v(sn)
  let q = v(qp) - v(qn)
  wrdata threshold_{$code}.txt vin q v(clk)
  destroy
end
.endc
.end
