TDC core alone at its lock control: unit delays, latch sampling points and stop skew, one mismatch sample
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/tdc_core.spice
.include $ROOT/cells/sample_latch.spice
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

* OPERATING POINT GUESSES
* Without them every run's operating point takes about 1,000 iterations of gmin stepping on the
* bias loop. The values are the loop's nodes near lock at each corner, told apart by vdd; a
* wrong guess costs time, not accuracy.
.nodeset v(vcp)={vdd < 1.71 ? 0.44 : (vdd > 1.89 ? 1.35 : 0.865)}
.nodeset v(xbias.x)={vdd < 1.71 ? 1.04 : (vdd > 1.89 ? 0.744 : 0.916)}
.nodeset v(xbias.vref)={vdd < 1.71 ? 1.04 : (vdd > 1.89 ? 0.744 : 0.916)}
.nodeset v(xbias.xota.o1)={vdd < 1.71 ? 0.51 : (vdd > 1.89 ? 1.18 : 0.82)}
.nodeset v(xbias.xota.d1)={vdd < 1.71 ? 0.51 : (vdd > 1.89 ? 1.2 : 0.83)}

.options klu

.control
* LOCK CONTROL
* Secant on the logarithm of the 16-unit delay, aimed at half a reference period within 10 ps,
* which is where a line equal to the DLL chain is locked. It starts from the corner's lock point
* without mismatch, told apart by vdd, and takes its second point from a slope of -3.9 per volt,
* the slope near lock at every corner. A point where tap 16 has not switched by the end of the
* window takes the window as its delay, a lower bound. Every point runs at 20 ps steps, because
* 50 ps points read about 1 % slow and mislead the secant. The last point's run, at the control
* voltage measured, is kept as the unit-delay run of the measurement below, which otherwise
* runs its own.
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
save v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(stop)
stop when v(xcore.t16) > $trim_high
set trim_x = 0.9942
if $trim_top < 1.71
  set trim_x = 1.067
end
if $trim_top > 1.89
  set trim_x = 0.981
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
  echo "lock search: vcn $trim_x V, 16 units $&trim_ns ns"
  if $trim_step = 0
    set trim_g0 = "$&trim_g"
  end
  if $trim_step > 0
    set trim_g1 = "$&trim_g"
  end
  if trim_err < 10e-12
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

* the measurement below runs with vcn at the lock point
alter vcn dc = $trim_x
.endc

.include $ROOT/benches/core_measure.inc
.end
