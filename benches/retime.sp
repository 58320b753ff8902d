* retime: setup, hold and race margins and held rail excursions of demux4 and clkdiv on an ideal clock
.include ../circuits/bias.spice
.include ../circuits/slicer.spice
.include ../circuits/demux4.spice
.include ../circuits/clkdiv.spice

* the operating point needs a path to ground at the dynamic nodes, which float while the clocks are static
.options rshunt=1e9

.param vcm={vdd - 0.28}

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_sume ib_sumo ib_slde ib_sldo ib_slee ib_sleo ib_dcc ib_x1 ib_x2 ib_x3 ib_x4 ib_x5 ib_x6 vdd 0 bias
rspare1 ib_ctle 0 1k
rspare2 ib_sume 0 1k
rspare3 ib_sumo 0 1k
rspare4 ib_dcc 0 1k

* corrected clock, ideal, with the dcc's edges, and the divider reset released at 4.2 ns
vclk clk 0 pulse(0 {vdd} 0.96n 80p 80p 720p 1.6n)
vclkb clkb 0 pulse({vdd} 0 0.96n 80p 80p 720p 1.6n)
vrstb rstb 0 pwl(0 0 4.2n 0 4.25n {vdd})

* summer outputs: 32 bits of PRBS7 at +/-175 mV, repeated, in which every eighth bit takes both values, so each
* demux output moves both ways; and +/-45 mV with a period of three bits, so the slicers decide on 130 and
* 220 mV as in the long-channel lane
vbit bit 0 pwl(
+ 0n -175m 2.15n -175m 2.25n 175m 2.95n 175m 3.05n -175m 5.35n -175m 5.45n 175m 6.15n 175m
+ 6.25n -175m 6.95n -175m 7.05n 175m 8.55n 175m 8.65n -175m 10.15n -175m 10.25n 175m 12.55n 175m
+ 12.65n -175m 13.35n -175m 13.45n 175m 14.15n 175m 14.25n -175m 14.95n -175m 15.05n 175m 15.75n 175m
+ 15.85n -175m 17.35n -175m 17.45n 175m 21.35n 175m 21.45n -175m 22.15n -175m 22.25n 175m 22.95n 175m
+ 23.05n -175m 25.6n -175m) r=0
vmod level bit pulse(-45m 45m 0.55n 100p 100p 0.7n 2.4n)
vcm cm 0 {vcm}
esp sp cm level 0 0.5
esn sn cm level 0 -0.5
xrp sp inp 0 rppd w=2u l=1.8u
xrn sn inn 0 rppd w=2u l=1.8u
cw_inp inp 0 40f
cw_inn inn 0 40f

* data and error slicers of both halves at threshold code 0, where the error slicers decide fastest; the error
* slicers take the input reversed, so they deliver the complement
xslde inp inn clk dep den 0 0 0 0 0 0 0 0 0 0 0 0 ib_slde vdd 0 slicer
xsldo inp inn clkb dop don 0 0 0 0 0 0 0 0 0 0 0 0 ib_sldo vdd 0 slicer
xslee inn inp clk eep een 0 0 0 0 0 0 0 0 0 0 0 0 ib_slee vdd 0 slicer
xsleo inn inp clkb eop eon 0 0 0 0 0 0 0 0 0 0 0 0 ib_sleo vdd 0 slicer

* wiring as in the lane, and on the data slicers the tap-1 and tap-2 gates of the summers, 17 fF (estimated)
cw_dep dep 0 32f
cw_den den 0 27f
cw_dop dop 0 32f
cw_don don 0 27f
cw_eep eep 0 10f
cw_eop eop 0 10f

* demux as in the lane: even blocks retime on clk, odd ones on clkb then clk
xdmde dep clk clk clk_div2 clk_div4 qde0 qde1 qde2 qde3 vdd 0 demux4
xdmdo dop clkb clk clk_div2 clk_div4 qdo0 qdo1 qdo2 qdo3 vdd 0 demux4
xdmee eep clk clk clk_div2 clk_div4 qee0 qee1 qee2 qee3 vdd 0 demux4
xdmeo eop clkb clk clk_div2 clk_div4 qeo0 qeo1 qeo2 qeo3 vdd 0 demux4
xdiv clk clkb rstb clk_div2 clk_div4 word_clk vdd 0 clkdiv

* the logic's first flops, the divider wiring and the word clock tree (estimated)
cq_de0 qde0 0 13f
cq_de1 qde1 0 13f
cq_de2 qde2 0 13f
cq_de3 qde3 0 13f
cq_do0 qdo0 0 13f
cq_do1 qdo1 0 13f
cq_do2 qdo2 0 13f
cq_do3 qdo3 0 13f
cq_ee0 qee0 0 13f
cq_ee1 qee1 0 13f
cq_ee2 qee2 0 13f
cq_ee3 qee3 0 13f
cq_eo0 qeo0 0 13f
cq_eo1 qeo1 0 13f
cq_eo2 qeo2 0 13f
cq_eo3 qeo3 0 13f
cw_div2 clk_div2 0 25f
cw_div4 clk_div4 0 25f
cw_word word_clk 0 60f

.tran 5p 42n 0 20p

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* latches of each demux and of the dividers, and the capture of each demux output on both word_clk edges
set nodes = ( clk clkb clk_div2 clk_div4 word_clk )
set inputs = ( )
set outputs = ( )
set pgates = ( )
set ngates = ( )
set stages = ( )
set kinds = ( )
set latches = ( )
set blocks = ( xdmde xdmdo xdmee xdmeo )
set datas = ( dep dop eep eop )
set firsts = ( clk clkb clk clkb )
set halves = ( de do ee eo )
set seconds = ( hold race hold race )
let block = 1
while block le 4
  set i = $blocks[$&block]
  set d = $datas[$&block]
  set ck1 = $firsts[$&block]
  set h = $halves[$&block]
  set second = $seconds[$&block]
  set nodes = ( $nodes $d {$i}.dn {$i}.r {$i}.xm {$i}.x {$i}.ym {$i}.ys {$i}.yn {$i}.y {$i}.xn {$i}.q2m {$i}.q0m )
  set nodes = ( $nodes {$i}.q0s {$i}.q3m {$i}.q1m {$i}.q1s {$i}.ck1b {$i}.ck2b {$i}.ck_div2b {$i}.ck_div4b )
  set nodes = ( $nodes {$i}.ck_div2_late {$i}.ck_div2b_late {$i}.ck_div2_later {$i}.ck_div4_late )
  set nodes = ( $nodes {$i}.ck_div4b_late {$i}.ck_div4_later )
  set nodes = ( $nodes q{$h}0 q{$h}1 q{$h}2 q{$h}3 )
  set inputs = ( $inputs $d {$i}.dn {$i}.r {$i}.xm {$i}.r {$i}.ym {$i}.ys {$i}.y {$i}.q2m {$i}.yn {$i}.q0m )
  set inputs = ( $inputs {$i}.q0s {$i}.x {$i}.q3m {$i}.xn {$i}.q1m {$i}.q1s q{$h}0 q{$h}1 q{$h}2 q{$h}3 )
  set outputs = ( $outputs {$i}.dn {$i}.r {$i}.xm {$i}.x {$i}.ym {$i}.ys {$i}.yn {$i}.q2m q{$h}2 {$i}.q0m )
  set outputs = ( $outputs {$i}.q0s q{$h}0 {$i}.q3m q{$h}3 {$i}.q1m {$i}.q1s q{$h}1 q{$h}0 q{$h}1 q{$h}2 q{$h}3 )
  set pgates = ( $pgates $ck1 clk {$i}.ck_div2_late {$i}.ck_div2b {$i}.ck_div2b_late {$i}.ck_div2_late )
  set pgates = ( $pgates {$i}.ck_div2b {$i}.ck_div4_late {$i}.ck_div4b {$i}.ck_div4b_late {$i}.ck_div4_late )
  set pgates = ( $pgates {$i}.ck_div4b {$i}.ck_div4_late {$i}.ck_div4b {$i}.ck_div4b_late {$i}.ck_div4_late )
  set pgates = ( $pgates {$i}.ck_div4b word_clk word_clk word_clk word_clk )
  set ngates = ( $ngates {$i}.ck1b {$i}.ck2b {$i}.ck_div2b_late clk_div2 {$i}.ck_div2_later )
  set ngates = ( $ngates {$i}.ck_div2b_late clk_div2 {$i}.ck_div4b_late clk_div4 {$i}.ck_div4_later )
  set ngates = ( $ngates {$i}.ck_div4b_late clk_div4 {$i}.ck_div4b_late clk_div4 {$i}.ck_div4_later )
  set ngates = ( $ngates {$i}.ck_div4b_late clk_div4 word_clk word_clk word_clk word_clk )
  set stages = ( $stages retime retime div2 div2 div2 div2 div2 div4 div4 div4 div4 div4 div4 div4 div4 div4 )
  set stages = ( $stages div4 word word word word )
  set kinds = ( $kinds hold $second hold race hold race race hold race hold race race hold race hold race race )
  set kinds = ( $kinds hold hold hold hold )
  set latches = ( $latches {$i}.dn {$i}.r {$i}.xm {$i}.x {$i}.ym {$i}.ys {$i}.yn {$i}.q2m {$i}.q0m {$i}.q0s )
  set latches = ( $latches {$i}.q3m {$i}.q1m {$i}.q1s q{$h}0 q{$h}1 q{$h}2 q{$h}3 )
  let block = block + 1
end
set nodes = ( $nodes xdiv.m2 xdiv.s2 xdiv.m4 xdiv.s4 xdiv.m8 xdiv.s8 )
set inputs = ( $inputs clk_div2 xdiv.m2 clk_div4 xdiv.m4 word_clk xdiv.m8 )
set outputs = ( $outputs xdiv.m2 xdiv.s2 xdiv.m4 xdiv.s4 xdiv.m8 xdiv.s8 )
set pgates = ( $pgates clk clkb xdiv.s2 clk_div2 xdiv.s4 clk_div4 )
set ngates = ( $ngates clkb clk clk_div2 xdiv.s2 clk_div4 xdiv.s4 )
set stages = ( $stages toggle2 toggle2 toggle4 toggle4 toggle8 toggle8 )
set kinds = ( $kinds hold race hold race hold race )
set latches = ( $latches xdiv.m2 xdiv.s2 xdiv.m4 xdiv.s4 xdiv.m8 xdiv.s8 )

* keep only these nodes, because every vector in the plot slows each command of the measures below
save $nodes vdd
run

* rising and falling crossings of each node at vdd/2, between sentinels at -1 s and 1 s
let vh = vecmax(v(clk)) / 2
let points = length(time)
foreach node $nodes
  let above = v($node) gt vh
  let change = above[1,points-1] - above[0,points-2]
  let rises = floor(mean(change gt 0.5) * (points - 1) + 0.5)
  let falls = floor(mean(change lt -0.5) * (points - 1) + 0.5)
  let up_{$node} = vector(rises + 2)
  let down_{$node} = vector(falls + 2)
  let up_{$node}[0] = -1
  let down_{$node}[0] = -1
  let up_{$node}[rises + 1] = 1
  let down_{$node}[falls + 1] = 1
  let k = 1
  while k le rises
    meas tran edge when v($node)=$&vh rise=$&k > /dev/null
    let up_{$node}[k] = edge
    let k = k + 1
  end
  let k = 1
  while k le falls
    meas tran edge when v($node)=$&vh fall=$&k > /dev/null
    let down_{$node}[k] = edge
    let k = k + 1
  end
end

* closing edges are judged from 14 ns, once the dividers and the pipeline run
let start = 14n
let stop = 41.5n
set figures = ( retime_setup retime_hold retime_race div2_setup div2_hold div2_race div4_setup div4_hold div4_race )
set figures = ( $figures word_setup word_hold toggle2_setup toggle2_hold toggle2_race toggle4_setup toggle4_hold )
set figures = ( $figures toggle4_race toggle8_setup toggle8_hold toggle8_race )
foreach figure $figures
  let {$figure} = 1
end

* A c2mos latch passes a rising input and a falling output through its nmos clock device and the opposite
* through its pmos, so each device is judged at its own closing edge (n falling, p rising). The word capture
* takes either transition on both edges.
let latch = 1
while latch le $#inputs
  set stage = $stages[$&latch]
  set kind = $kinds[$&latch]
  let up_in = up_{$inputs[$&latch]}
  let down_in = down_{$inputs[$&latch]}
  let up_out = up_{$outputs[$&latch]}
  let down_out = down_{$outputs[$&latch]}
  let up_p = up_{$pgates[$&latch]}
  let down_n = down_{$ngates[$&latch]}
  strcmp other $stage word
  let both = $other = 0
  let setup = 1
  let hold = 1
  let k = 1
  while k le length(down_n) - 2
    let close = down_n[k]
    if close ge start and close le stop
      let last = max(vecmax(up_in * (up_in lt close) - (up_in ge close)), vecmax(down_out * (down_out lt close) - (down_out ge close)))
      let next = min(vecmin(up_in * (up_in gt close) + (up_in le close)), vecmin(down_in * (down_in gt close) + (down_in le close)) + 1 - both)
      let setup = min(setup, close - last)
      let hold = min(hold, next - close)
    end
    let k = k + 1
  end
  let k = 1
  while k le length(up_p) - 2
    let close = up_p[k]
    if close ge start and close le stop
      let last = max(vecmax(down_in * (down_in lt close) - (down_in ge close)), vecmax(up_out * (up_out lt close) - (up_out ge close)))
      let next = min(vecmin(down_in * (down_in gt close) + (down_in le close)), vecmin(up_in * (up_in gt close) + (up_in le close)) + 1 - both)
      let setup = min(setup, close - last)
      let hold = min(hold, next - close)
    end
    let k = k + 1
  end

  * an input that did not move both ways in the window proves nothing
  let seen = min(mean((up_in ge start) * (up_in le stop)), mean((down_in ge start) * (down_in le stop)))
  if seen = 0
    let setup = 0
    let hold = 0
  end
  let {$stage}_setup = min({$stage}_setup, setup)
  let {$stage}_{$kind} = min({$stage}_{$kind}, hold)
  let setup_ps = 1e12 * setup
  let hold_ps = 1e12 * hold
  echo "$outputs[$&latch] from $inputs[$&latch]: setup $&setup_ps ps, $kind $&hold_ps ps"
  let latch = latch + 1
end

* each error demux takes the complement of its data twin, so their outputs must differ at every capture
let errors = 0
foreach direction up down
  let captures = {$direction}_word_clk
  let k = 1
  while k le length(captures) - 2
    let capture = captures[k]
    if capture ge start and capture le stop
      foreach j 0 1 2 3
        meas tran level_de find v(qde{$j}) at=$&capture > /dev/null
        meas tran level_ee find v(qee{$j}) at=$&capture > /dev/null
        meas tran level_do find v(qdo{$j}) at=$&capture > /dev/null
        meas tran level_eo find v(qeo{$j}) at=$&capture > /dev/null
        let errors = errors + ((level_de gt vh) eq (level_ee gt vh)) + ((level_do gt vh) eq (level_eo gt vh))
      end
    end
    let k = k + 1
  end
end

* figures in ps; a stage that never closed, or a twin that fails to differ, voids its margins
let smallest = 1
foreach figure $figures
  let value = {$figure}
  if value ge 1
    let value = 0
  end
  let smallest = min(smallest, value)
  let value = 1e12 * value
  echo "{$figure}_ps = $&value"
end
if errors > 0
  let smallest = 0
end
let value = 1e12 * smallest
echo "min_margin_ps = $&value"
echo "complement_errors = $&errors"

* held excursion of every latch node beyond the rails, worked out in Python from these waveforms
wrdata latch.txt vdd $latches
shell PYTHONPATH="$ROOT" "$ROOT/.venv/bin/python" -m abateslicer.latch_figures
.endc
.end
