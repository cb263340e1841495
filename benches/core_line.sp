TDC core alone at a given control or at its own lock control: unit delays, stop skew and start offset, one mismatch sample
.include $ROOT/cells/bias_gen.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the charge pump's ibias diode

* CONTROL VOLTAGES
* vcp follows vcn through the channel's own generator
vcn vcns 0 1.0
Rcn vcns vcn 1k
xbias vcn vcp ibias vdd vss bias_gen
Cw_vcn vcn vss 40f
Cw_vcp vcp vss 60f

* Without the guesses every run's operating point takes about 1,000 iterations of gmin stepping
* on the bias loop.
.include $ROOT/benches/bias_guess.inc

.options klu

* TDC LINE
* The taps are probed inside the core as xcore.t0 to xcore.t16, which the drawn core carries as
* labels.
vstart starts 0 pulse(0 {vdd} 0.6n 60p 60p 20n 40n)
Rstart starts start 100
Cw_start start vss 2f
xcore start stop vcn vcp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd vss tdc_core
* decoder flop inputs and wiring
Cq0 q0 vss 5f
Cq1 q1 vss 5f
Cq2 q2 vss 5f
Cq3 q3 vss 5f
Cq4 q4 vss 5f
Cq5 q5 vss 5f
Cq6 q6 vss 5f
Cq7 q7 vss 5f
Cq8 q8 vss 5f
Cq9 q9 vss 5f
Cq10 q10 vss 5f
Cq11 q11 vss 5f
Cq12 q12 vss 5f
Cq13 q13 vss 5f
Cq14 q14 vss 5f
Cq15 q15 vss 5f
Cq16 q16 vss 5f

* STOP TO THE CORE
* the last two clock-tree stages of hit_ctrl, from a 100 ohm source with 60 ps edges
vstop stops 0 pulse(0 {vdd} 0.2n 60p 60p 20n 40n)
Rstop stops stop_in 100
XS1P stop_mid stop_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N stop_mid stop_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS2P stop stop_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XS2N stop stop_mid vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Cw_stop_mid stop_mid vss 1f

* The latches are guided to 0, because a latch left to the operating point can settle mid-rail,
* and the solver then falls back on gmin stepping, which costs seconds on every analysis.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(xcore.qdummy)=0
.nodeset v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0

.control
* CONTROL
* A given line_vcn is run once. Without one (line_vcn = 0) the control is found by a secant on
* the logarithm of the 16-unit delay, aimed at half a reference period within 10 ps, which is
* where a line equal to the DLL chain is locked. It starts from the corner's lock point without
* mismatch, told apart by vdd, takes its second point from a slope of -3.9 per volt, the slope
* near lock at every corner, and always takes two points, which the model uses as its delay
* table. A point where tap 16 has not switched by the end of the window takes the window as its
* delay, a lower bound. Every point runs at 20 ps steps, because 50 ps points read about 1 %
* slow and mislead the secant. The last point's run is kept for the unit delays.
set num_threads=1
op
let trim_half = 0.5*v(vdd)
set trim_half = "$&trim_half"
let trim_high = 0.8*v(vdd)
set trim_high = "$&trim_high"
let trim_top = v(vdd)
set trim_top = "$&trim_top"
destroy all
save v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8)
save v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(stop) v(start)
stop when v(xcore.t16) > $trim_high
set trim_x = 0.9942
if $trim_top < 1.71
  set trim_x = 1.067
end
if $trim_top > 1.89
  set trim_x = 0.981
end
set trim_fixed = 0
let trim_given = line_vcn
if trim_given > 0
  set trim_x = "$&trim_given"
  set trim_fixed = 1
end
set trim_x0 = "$trim_x"
set trim_step = 0
set trim_done = 0
while $trim_step < 8
  if $trim_step = 1
    let trim_new = $trim_x0 + $trim_g0/3.9
    set trim_x1 = "$&trim_new"
    set trim_x = "$trim_x1"
  end
  if $trim_step > 1
    let trim_new = $trim_x1 + $trim_g1/3.9
    if $trim_g1 <> $trim_g0
      let trim_new = $trim_x1 - $trim_g1*($trim_x1 - $trim_x0)/($trim_g1 - $trim_g0)
    end
    if trim_new > $trim_top
      let trim_new = $trim_top
    end
    if trim_new < 0.45
      let trim_new = 0.45
    end
    set trim_x0 = "$trim_x1"
    set trim_g0 = "$trim_g1"
    set trim_x1 = "$&trim_new"
    set trim_x = "$trim_x1"
  end

  alter vcn dc = $trim_x
  set trim_window = 12e-9
  tran 10p 12n 0 20p
  let trim_t0 = $trim_window
  let trim_t16 = $trim_window
  if vecmax(v(xcore.t0)) > $trim_half
    meas tran trim_e0 when v(xcore.t0)=$trim_half rise=1
    let trim_t0 = trim_e0
  end
  if vecmax(v(xcore.t16)) > $trim_half
    meas tran trim_e16 when v(xcore.t16)=$trim_half rise=1
    let trim_t16 = trim_e16
  end
  let trim_delay = trim_t16 - trim_t0 + 1e-12
  let trim_g = ln(trim_delay/5e-9)
  let trim_err = abs(trim_delay - 5e-9)
  let trim_ns = trim_delay*1e9
  if trim_t16 < $trim_window
    echo "lock search: vcn $trim_x V, 16 units $&trim_ns ns"
  else
    echo "lock search: vcn $trim_x V, tap 16 still low, 16 units over $&trim_ns ns"
  end
  if $trim_step = 0
    set trim_g0 = "$&trim_g"
  end
  if $trim_step > 0
    set trim_g1 = "$&trim_g"
  end
  if trim_err < 10e-12
    if $trim_step > 0
      set trim_done = 1
    end
  end
  if $trim_fixed = 1
    set trim_done = 1
  end
  if $trim_done = 1
    set line_plot = $curplot
    break
  end
  destroy all
  let trim_next = $trim_step + 1
  set trim_step = "$&trim_next"
end
delete all
if $trim_done = 0
  echo "lock search: no lock point within 10 ps after 8 steps"
  quit 1
end

* OPERATING POINT AT THE LOCK CONTROL
setplot const
op
let line_vdd = v(vdd)
let line_vcn = v(vcn)
let line_vcp = v(vcp)
let line_half = 0.5*v(vdd)
set line_vdd = "$&line_vdd"
set line_half = "$&line_half"
echo "vcn_core_v = $&line_vcn"
echo "vcp_core_v = $&line_vcp"
destroy $curplot

* UNIT DELAYS AND STOP
* The stop source crosses vdd/2 at 0.23 ns and the start source at 0.63 ns. With capacitance-only extraction every latch clock pin of the core is the node stop,
* so the skew reads 0. Pins with nodes of their own are listed in line_clock_pins.
set line_clock_pins = ( stop )
setplot const
let line_tap = vector(17)
let line_skew = 0
let line_offset = 0
let shape_tap = vector(5)
let shape_clock = vector(5)
let shape_level = vector(5)
let shape_level[0] = 0
let shape_level[1] = 0.2
let shape_level[2] = 0.5
let shape_level[3] = 0.8
let shape_level[4] = 1
setplot $line_plot
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let cross = -1
  meas tran cross when v(xcore.t$k)=$line_half rise=1
  if cross < 0
    echo "line: tap $k did not switch"
    quit 1
  end
  let const.line_tap[$k] = cross
end

let line_stop_first = 1
let line_stop_last = 0
foreach pin $line_clock_pins
  let cross = -1
  meas tran cross when v($pin)=$line_half rise=1
  if cross < 0
    echo "line: the stop did not reach $pin"
    quit 1
  end
  if cross < line_stop_first
    let line_stop_first = cross
  end
  if cross > line_stop_last
    let line_stop_last = cross
  end
end
let const.line_skew = line_stop_last - line_stop_first

* START OFFSET
* The core's own part of it: start pin to tap 0 (the input dummy) less stop source to the latch
* clocks (the last two stages of the stop tree). The channel adds hit_ctrl's two matched paths.
let cross = -1
meas tran cross when v(start)=$line_half rise=1
if cross < 0
  echo "line: the start did not switch"
  quit 1
end
let const.line_offset = const.line_tap[0] - cross - (line_stop_first - 0.23e-9)

* EDGE SHAPES
* Crossings at 20, 50 and 80 % of vdd, with the ends drawn on to the rails along the slope of
* their own half. The latch row's sources take these shapes.
set shape_pin = stop
foreach j 1 2 3
  let level = shape_level[$j]*$line_vdd
  let cross = -1
  meas tran cross when v(xcore.t8)=$&level rise=1
  let const.shape_tap[$j] = cross
  let cross = -1
  meas tran cross when v($shape_pin)=$&level rise=1
  let const.shape_clock[$j] = cross
end
destroy all
setplot const
if vecmin(shape_tap) < 0
  echo "line: tap 8 did not cross every level"
  quit 1
end
if vecmin(shape_clock) < 0
  echo "line: the stop did not cross every level"
  quit 1
end
let shape_tap[0] = shape_tap[1] - (shape_tap[2] - shape_tap[1])*2/3
let shape_tap[4] = shape_tap[3] + (shape_tap[3] - shape_tap[2])*2/3
let shape_clock[0] = shape_clock[1] - (shape_clock[2] - shape_clock[1])*2/3
let shape_clock[4] = shape_clock[3] + (shape_clock[3] - shape_clock[2])*2/3
let shape_tap = shape_tap - shape_tap[2]
let shape_clock = shape_clock - shape_clock[2]
let tap_rise_ps = 1e12*(shape_tap[3] - shape_tap[1])
let clock_rise_ps = 1e12*(shape_clock[3] - shape_clock[1])
echo "tap_rise_ps = $&tap_rise_ps"
echo "clock_rise_ps = $&clock_rise_ps"
foreach j 0 1 2 3 4
  let edge = shape_tap[$j]
  echo "tap shape $j: $&edge s"
  let edge = shape_clock[$j]
  echo "clock shape $j: $&edge s"
end

let unit = line_tap[1,16] - line_tap[0,15]
if vecmin(unit) < 1e-12
  echo "line: the taps did not switch in order"
  quit 1
end
let unit_mean = mean(unit)
let unit_dev = unit - unit_mean
let unit_sigma = sqrt(mean(unit_dev*unit_dev)*16/15)
let unit_sigma_pct = 100*unit_sigma/unit_mean
let unit_worst_pct = 100*vecmax(abs(unit_dev))/unit_mean
let bin_ps = unit_mean*1e12
let stop_skew_ps = line_skew*1e12
let start_offset_ps = line_offset*1e12
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let delay = 1e12*unit[$k - 1]
  echo "unit $k: $&delay ps"
end
echo "bin_ps = $&bin_ps"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_worst_pct = $&unit_worst_pct"
echo "stop_skew_ps = $&stop_skew_ps"
echo "start_offset_ps = $&start_offset_ps"
rusage all
.endc
.end
