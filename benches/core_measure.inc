* TDC LINE
* The including deck drives vdd, vss and vcp, and the source vcn, whose value when the section
* below starts is the control voltage measured. The taps are probed inside the core as
* xcore.t0 to xcore.t16, so the drawn core must carry these labels.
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

* LATCH ROW
* Seventeen slices beside the core, each fed by its own source, so that every latch can be
* searched on its own while all of them share one clock. Separate instances draw their own
* mismatch. Each tap carries the next unit's input (about 2 fF) as in the line.
vrowclk rowclks 0 pwl(0 0 1n 0)
Rrowclk rowclks row_stop_in 100
XR1P row_stop_mid row_stop_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N row_stop_mid row_stop_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XR2P row_stop row_stop_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XR2N row_stop row_stop_mid vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Cw_row_stop_mid row_stop_mid vss 1f
* the core's estimate of its stop tree
Cw_row_stop row_stop vss 14.5f

vrow0 row_src0 0 pwl(0 0 1n 0)
Rrow0 row_src0 row_in0 100
xrow0 row_in0 row_tap0 row_stop row_q0 vcn vcp vdd vss tdc_slice
Cnext0 row_tap0 vss 2f
Crq0 row_q0 vss 5f

vrow1 row_src1 0 pwl(0 0 1n 0)
Rrow1 row_src1 row_in1 100
xrow1 row_in1 row_tap1 row_stop row_q1 vcn vcp vdd vss tdc_slice
Cnext1 row_tap1 vss 2f
Crq1 row_q1 vss 5f

vrow2 row_src2 0 pwl(0 0 1n 0)
Rrow2 row_src2 row_in2 100
xrow2 row_in2 row_tap2 row_stop row_q2 vcn vcp vdd vss tdc_slice
Cnext2 row_tap2 vss 2f
Crq2 row_q2 vss 5f

vrow3 row_src3 0 pwl(0 0 1n 0)
Rrow3 row_src3 row_in3 100
xrow3 row_in3 row_tap3 row_stop row_q3 vcn vcp vdd vss tdc_slice
Cnext3 row_tap3 vss 2f
Crq3 row_q3 vss 5f

vrow4 row_src4 0 pwl(0 0 1n 0)
Rrow4 row_src4 row_in4 100
xrow4 row_in4 row_tap4 row_stop row_q4 vcn vcp vdd vss tdc_slice
Cnext4 row_tap4 vss 2f
Crq4 row_q4 vss 5f

vrow5 row_src5 0 pwl(0 0 1n 0)
Rrow5 row_src5 row_in5 100
xrow5 row_in5 row_tap5 row_stop row_q5 vcn vcp vdd vss tdc_slice
Cnext5 row_tap5 vss 2f
Crq5 row_q5 vss 5f

vrow6 row_src6 0 pwl(0 0 1n 0)
Rrow6 row_src6 row_in6 100
xrow6 row_in6 row_tap6 row_stop row_q6 vcn vcp vdd vss tdc_slice
Cnext6 row_tap6 vss 2f
Crq6 row_q6 vss 5f

vrow7 row_src7 0 pwl(0 0 1n 0)
Rrow7 row_src7 row_in7 100
xrow7 row_in7 row_tap7 row_stop row_q7 vcn vcp vdd vss tdc_slice
Cnext7 row_tap7 vss 2f
Crq7 row_q7 vss 5f

vrow8 row_src8 0 pwl(0 0 1n 0)
Rrow8 row_src8 row_in8 100
xrow8 row_in8 row_tap8 row_stop row_q8 vcn vcp vdd vss tdc_slice
Cnext8 row_tap8 vss 2f
Crq8 row_q8 vss 5f

vrow9 row_src9 0 pwl(0 0 1n 0)
Rrow9 row_src9 row_in9 100
xrow9 row_in9 row_tap9 row_stop row_q9 vcn vcp vdd vss tdc_slice
Cnext9 row_tap9 vss 2f
Crq9 row_q9 vss 5f

vrow10 row_src10 0 pwl(0 0 1n 0)
Rrow10 row_src10 row_in10 100
xrow10 row_in10 row_tap10 row_stop row_q10 vcn vcp vdd vss tdc_slice
Cnext10 row_tap10 vss 2f
Crq10 row_q10 vss 5f

vrow11 row_src11 0 pwl(0 0 1n 0)
Rrow11 row_src11 row_in11 100
xrow11 row_in11 row_tap11 row_stop row_q11 vcn vcp vdd vss tdc_slice
Cnext11 row_tap11 vss 2f
Crq11 row_q11 vss 5f

vrow12 row_src12 0 pwl(0 0 1n 0)
Rrow12 row_src12 row_in12 100
xrow12 row_in12 row_tap12 row_stop row_q12 vcn vcp vdd vss tdc_slice
Cnext12 row_tap12 vss 2f
Crq12 row_q12 vss 5f

vrow13 row_src13 0 pwl(0 0 1n 0)
Rrow13 row_src13 row_in13 100
xrow13 row_in13 row_tap13 row_stop row_q13 vcn vcp vdd vss tdc_slice
Cnext13 row_tap13 vss 2f
Crq13 row_q13 vss 5f

vrow14 row_src14 0 pwl(0 0 1n 0)
Rrow14 row_src14 row_in14 100
xrow14 row_in14 row_tap14 row_stop row_q14 vcn vcp vdd vss tdc_slice
Cnext14 row_tap14 vss 2f
Crq14 row_q14 vss 5f

vrow15 row_src15 0 pwl(0 0 1n 0)
Rrow15 row_src15 row_in15 100
xrow15 row_in15 row_tap15 row_stop row_q15 vcn vcp vdd vss tdc_slice
Cnext15 row_tap15 vss 2f
Crq15 row_q15 vss 5f

vrow16 row_src16 0 pwl(0 0 1n 0)
Rrow16 row_src16 row_in16 100
xrow16 row_in16 row_tap16 row_stop row_q16 vcn vcp vdd vss tdc_slice
Cnext16 row_tap16 vss 2f
Crq16 row_q16 vss 5f

* Every run starts with the row latches holding 0, which the first search period needs.
.ic v(row_q0)=0 v(row_q1)=0 v(row_q2)=0 v(row_q3)=0 v(row_q4)=0 v(row_q5)=0 v(row_q6)=0 v(row_q7)=0 v(row_q8)=0
.ic v(row_q9)=0 v(row_q10)=0 v(row_q11)=0 v(row_q12)=0 v(row_q13)=0 v(row_q14)=0 v(row_q15)=0 v(row_q16)=0

.control
set num_threads=1

* OPERATING POINT
setplot const
op
let line_vdd = v(vdd)
let line_vcn = v(vcn)
let line_vcp = v(vcp)
let line_half = 0.5*v(vdd)
let line_high = 0.8*v(vdd)
set line_vdd = "$&line_vdd"
set line_half = "$&line_half"
set line_high = "$&line_high"
echo "vcn_core_v = $&line_vcn"
echo "vcp_core_v = $&line_vcp"
destroy all

* SAVED NODES
* On the schematic every latch clock pin of the core is the node stop, so the spread reads 0.
* Once extraction gives the pins nodes of their own, they are listed here.
set line_clock_pins = ( stop )
save v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8)
save v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16)
foreach pin $line_clock_pins
  save v($pin)
end
save v(row_stop) v(row_tap0) v(row_tap1) v(row_tap2) v(row_tap3) v(row_tap4) v(row_tap5) v(row_tap6) v(row_tap7) v(row_tap8)
save v(row_tap9) v(row_tap10) v(row_tap11) v(row_tap12) v(row_tap13) v(row_tap14) v(row_tap15) v(row_tap16)
save v(row_q0) v(row_q1) v(row_q2) v(row_q3) v(row_q4) v(row_q5) v(row_q6) v(row_q7) v(row_q8)
save v(row_q9) v(row_q10) v(row_q11) v(row_q12) v(row_q13) v(row_q14) v(row_q15) v(row_q16)

* UNIT DELAYS AND STOP
* The core's stop rises at 0.2 ns and the start at 0.6 ns. The run ends once tap 16 is high;
* the condition stays set and never fires in the later runs, where the start is held low.
setplot const
let line_tap = vector(17)
let line_buffer = 0
let line_skew = 0
alter vstart pulse = [ 0 $line_vdd 0.6n 60p 60p 20n 40n ]
stop when v(xcore.t16) > $line_high
tran 10p 12n 0 20p
if vecmax(v(xcore.t16)) < $line_high
  echo "line: tap 16 did not switch within 12 ns"
  quit 1
end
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
let const.line_buffer = line_stop_first - 0.23e-9
let const.line_skew = line_stop_last - line_stop_first
destroy all

setplot const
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
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let delay = 1e12*unit[$k - 1]
  echo "unit $k: $&delay ps"
end
echo "bin_ps = $&bin_ps"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_worst_pct = $&unit_worst_pct"
echo "stop_skew_ps = $&stop_skew_ps"

* LATCH SEARCH
* The row clock rises four times: at c0 and c2 for a short period that sets the held value,
* and at c1 and c3 for the tests, each held 2.5 ns so that a latch close to its boundary has
* resolved by the read, as it would in the half reference period of the channel. Each slice's
* tap is low at c0, rises near c1 (the latch holds 0), stays high through c2 (the latch then
* holds 1), falls, and rises again near c3. A latch that reads 1 had its tap early enough, so
* its sampling point lies later.
* Near its boundary a deciding latch kicks its own tap by a picosecond or more, so the tap
* crossing seen in a test run depends on the reading. The offset of a test edge is therefore
* taken as its source time plus the slice's own delay from the first run, where every edge is
* placed 60 ps ahead of the clock, less that run's clock crossing. The row's latches load the
* clock differently from run to run, which moves its crossing by up to about 1 ps, so both
* points of every latch are bisected on the source time, from offsets of -70 to 50 ps holding
* 0 and -60 to 60 ps holding 1, until every interval is 1 ps or less with a reading on each
* side. A side counts only once a reading has been taken there. The runs take 20 ps steps,
* because at 50 ps the interpolated crossings moved the mean sampling point by 2 ps.
let latch_c0 = 0.5e-9
let latch_c1 = 1.8e-9
let latch_c2 = 5.0e-9
let latch_c3 = 6.9e-9
let latch_set = 0.6e-9
let latch_test = 2.5e-9
let latch_read0 = latch_c1 + latch_test - 0.2e-9
let latch_read1 = latch_c3 + latch_test - 0.2e-9
let latch_end = latch_c3 + latch_test + 0.1e-9
set latch_end = "$&latch_end"
let latch_lo0 = vector(17)*0
let latch_hi0 = vector(17)*0
let latch_lo1 = vector(17)*0
let latch_hi1 = vector(17)*0
let latch_ulo0 = vector(17)*0
let latch_uhi0 = vector(17)*0
let latch_ulo1 = vector(17)*0
let latch_uhi1 = vector(17)*0
let latch_lok0 = vector(17)*0
let latch_hik0 = vector(17)*0
let latch_lok1 = vector(17)*0
let latch_hik1 = vector(17)*0
let latch_delay0 = vector(17)*0 + unit_mean - 25e-12
let latch_delay1 = vector(17)*0 + unit_mean - 25e-12
let latch_src0 = vector(17)*0 + latch_c1 - 60e-12 - latch_delay0
let latch_src1 = vector(17)*0 + latch_c3 - 60e-12 - latch_delay1
let latch_kick = 0
let latch_undecided = 0

* the clock crossings follow the source edges by the buffer delay of the core's stop
let latch_e0 = latch_c0 - 30e-12 - line_buffer
let latch_e1 = latch_c1 - 30e-12 - line_buffer
let latch_e2 = latch_c2 - 30e-12 - line_buffer
let latch_e3 = latch_c3 - 30e-12 - line_buffer
let latch_f0 = latch_e0 + latch_set
let latch_f1 = latch_e1 + latch_test
let latch_f2 = latch_e2 + latch_set
let latch_f3 = latch_e3 + latch_test + 0.5e-9
let latch_clock = vector(16)
let latch_clock[0] = latch_e0
let latch_clock[1] = latch_e0 + 60e-12
let latch_clock[2] = latch_f0
let latch_clock[3] = latch_f0 + 60e-12
let latch_clock[4] = latch_e1
let latch_clock[5] = latch_e1 + 60e-12
let latch_clock[6] = latch_f1
let latch_clock[7] = latch_f1 + 60e-12
let latch_clock[8] = latch_e2
let latch_clock[9] = latch_e2 + 60e-12
let latch_clock[10] = latch_f2
let latch_clock[11] = latch_f2 + 60e-12
let latch_clock[12] = latch_e3
let latch_clock[13] = latch_e3 + 60e-12
let latch_clock[14] = latch_f3
let latch_clock[15] = latch_f3 + 60e-12
set clock_pwl = ( 0 0 )
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = latch_clock[$j]
  set level = 0
  if $j % 4 = 1
    set level = $line_vdd
  end
  if $j % 4 = 2
    set level = $line_vdd
  end
  set clock_pwl = ( $clock_pwl $&edge $level )
end
alter vrowclk pwl = [ $clock_pwl ]
alter vstart pulse = [ 0 0 0.6n 60p 60p 20n 40n ]
let clock1 = latch_c1
let clock3 = latch_c3

set latch_step = 0
set latch_done = 0
while $latch_step < 14
  setplot const
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let rise0 = latch_src0[$k] - 30e-12
    let top0 = rise0 + 60e-12
    let fall = latch_c2 + 0.3e-9
    let bottom = fall + 60e-12
    let rise1 = latch_src1[$k] - 30e-12
    let top1 = rise1 + 60e-12
    alter vrow$k pwl = [ 0 0 $&rise0 0 $&top0 $line_vdd $&fall $line_vdd $&bottom 0 $&rise1 0 $&top1 $line_vdd ]
  end

  tran 10p $latch_end 0 20p

  let cross = -1
  meas tran cross when v(row_stop)=$line_half rise=2
  let const.clock1 = cross
  let cross = -1
  meas tran cross when v(row_stop)=$line_half rise=4
  let const.clock3 = cross
  if clock1 < 0
    echo "latch search: the row clock did not rise twice"
    quit 1
  end
  if clock3 < 0
    echo "latch search: the row clock did not rise four times"
    quit 1
  end
  let const.latch_kick = 0

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let cross = -1
    meas tran cross when v(row_tap$k)=$line_half rise=1
    let tap0 = cross
    let cross = -1
    meas tran cross when v(row_tap$k)=$line_half rise=2
    let tap1 = cross
    if tap0 < 0
      echo "latch search: row tap $k did not rise"
      quit 1
    end
    if tap1 < 0
      echo "latch search: row tap $k did not rise twice"
      quit 1
    end
    meas tran level0 find v(row_q$k) at=$&latch_read0
    meas tran level1 find v(row_q$k) at=$&latch_read1
    if $latch_step = 0
      let const.latch_delay0[$k] = tap0 - latch_src0[$k]
      let const.latch_delay1[$k] = tap1 - latch_src1[$k]
      let const.latch_lo0[$k] = clock1 - 70e-12 - latch_delay0[$k]
      let const.latch_hi0[$k] = clock1 + 50e-12 - latch_delay0[$k]
      let const.latch_lo1[$k] = clock3 - 60e-12 - latch_delay1[$k]
      let const.latch_hi1[$k] = clock3 + 60e-12 - latch_delay1[$k]
      let const.latch_ulo0[$k] = -70e-12
      let const.latch_uhi0[$k] = 50e-12
      let const.latch_ulo1[$k] = -60e-12
      let const.latch_uhi1[$k] = 60e-12
    end
    let offset0 = latch_src0[$k] + latch_delay0[$k] - clock1
    let offset1 = latch_src1[$k] + latch_delay1[$k] - clock3
    let kick = abs(tap0 - latch_src0[$k] - latch_delay0[$k])
    if abs(tap1 - latch_src1[$k] - latch_delay1[$k]) > kick
      let kick = abs(tap1 - latch_src1[$k] - latch_delay1[$k])
    end
    if kick > latch_kick
      let const.latch_kick = kick
    end

    if level0 > $line_half
      if latch_src0[$k] > latch_lo0[$k]
        let const.latch_lo0[$k] = latch_src0[$k]
        let const.latch_ulo0[$k] = offset0
      end
      if latch_lok0[$k] < 1
        let const.latch_lo0[$k] = latch_src0[$k]
        let const.latch_ulo0[$k] = offset0
      end
      let const.latch_lok0[$k] = 1
    else
      if latch_src0[$k] < latch_hi0[$k]
        let const.latch_hi0[$k] = latch_src0[$k]
        let const.latch_uhi0[$k] = offset0
      end
      if latch_hik0[$k] < 1
        let const.latch_hi0[$k] = latch_src0[$k]
        let const.latch_uhi0[$k] = offset0
      end
      let const.latch_hik0[$k] = 1
    end
    if level1 > $line_half
      if latch_src1[$k] > latch_lo1[$k]
        let const.latch_lo1[$k] = latch_src1[$k]
        let const.latch_ulo1[$k] = offset1
      end
      if latch_lok1[$k] < 1
        let const.latch_lo1[$k] = latch_src1[$k]
        let const.latch_ulo1[$k] = offset1
      end
      let const.latch_lok1[$k] = 1
    else
      if latch_src1[$k] < latch_hi1[$k]
        let const.latch_hi1[$k] = latch_src1[$k]
        let const.latch_uhi1[$k] = offset1
      end
      if latch_hik1[$k] < 1
        let const.latch_hi1[$k] = latch_src1[$k]
        let const.latch_uhi1[$k] = offset1
      end
      let const.latch_hik1[$k] = 1
    end
    let low = 0.2*$line_vdd
    let high = 0.8*$line_vdd
    if level0 > low
      if level0 < high
        let const.latch_undecided = latch_undecided + 1
      end
    end
    if level1 > low
      if level1 < high
        let const.latch_undecided = latch_undecided + 1
      end
    end
  end
  destroy all

  * NEXT SOURCES
  * An interval that has closed with one side never read moves that side out by 60 ps.
  setplot const
  set latch_open = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if latch_hi0[$k] - latch_lo0[$k] < 1.001e-12
      if latch_lok0[$k] < 1
        let latch_lo0[$k] = latch_hi0[$k] - 60e-12
        let latch_ulo0[$k] = latch_uhi0[$k] - 60e-12
      end
      if latch_hik0[$k] < 1
        let latch_hi0[$k] = latch_lo0[$k] + 60e-12
        let latch_uhi0[$k] = latch_ulo0[$k] + 60e-12
      end
    end
    if latch_hi1[$k] - latch_lo1[$k] < 1.001e-12
      if latch_lok1[$k] < 1
        let latch_lo1[$k] = latch_hi1[$k] - 60e-12
        let latch_ulo1[$k] = latch_uhi1[$k] - 60e-12
      end
      if latch_hik1[$k] < 1
        let latch_hi1[$k] = latch_lo1[$k] + 60e-12
        let latch_uhi1[$k] = latch_ulo1[$k] + 60e-12
      end
    end
    if latch_hi0[$k] - latch_lo0[$k] > 1.001e-12
      set latch_open = 1
    end
    if latch_hi1[$k] - latch_lo1[$k] > 1.001e-12
      set latch_open = 1
    end
    let latch_src0[$k] = (latch_lo0[$k] + latch_hi0[$k])/2
    let latch_src1[$k] = (latch_lo1[$k] + latch_hi1[$k])/2
  end

  let latch_widest = vecmax(latch_hi0 - latch_lo0)
  if vecmax(latch_hi1 - latch_lo1) > latch_widest
    let latch_widest = vecmax(latch_hi1 - latch_lo1)
  end
  let latch_next = $latch_step + 1
  set latch_step = "$&latch_next"
  let latch_widest_ps = latch_widest*1e12
  let latch_kick_ps = latch_kick*1e12
  echo "latch search: run $latch_step, widest interval $&latch_widest_ps ps, largest tap kick $&latch_kick_ps ps"
  if $latch_open = 0
    set latch_done = 1
    break
  end
end

* SAMPLING POINTS
* the sampling point of a latch is the mean of its two points, and the history shift their difference
setplot const
if $latch_done = 0
  echo "latch search: an interval is still open after $latch_step runs"
  quit 1
end
let point0 = (latch_ulo0 + latch_uhi0)/2
let point1 = (latch_ulo1 + latch_uhi1)/2
let point = (point0 + point1)/2
let shift = point1 - point0
let point_dev = point - mean(point)
let latch_sigma_ps = 1e12*sqrt(mean(point_dev*point_dev)*17/16)
let latch_worst_ps = 1e12*vecmax(abs(point_dev))
let history_ps = 1e12*vecmax(abs(shift))
let history_mean_ps = 1e12*mean(shift)
let latch_mean_ps = 1e12*mean(point)
let latch_resolution_ps = 1e12*vecmax(abs(latch_uhi0 - latch_ulo0))
if vecmax(abs(latch_uhi1 - latch_ulo1)) > vecmax(abs(latch_uhi0 - latch_ulo0))
  let latch_resolution_ps = 1e12*vecmax(abs(latch_uhi1 - latch_ulo1))
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let held0 = 1e12*point0[$k]
  let held1 = 1e12*point1[$k]
  echo "latch $k: sampling point $&held0 ps holding 0, $&held1 ps holding 1"
end
echo "latch search: $latch_step runs, $&latch_undecided reads between 20 and 80 % of vdd"
echo "latch_mean_ps = $&latch_mean_ps"
echo "latch_resolution_ps = $&latch_resolution_ps"
echo "latch_sigma_ps = $&latch_sigma_ps"
echo "latch_worst_ps = $&latch_worst_ps"
echo "history_ps = $&history_ps"
echo "history_mean_ps = $&history_mean_ps"
.endc
