TDC latch row: sampling points of seventeen latches and their shift with the held value, one mismatch sample

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* LATCH ROW
* Seventeen sample_latch instances, each with its own mismatch, driven by stiff sources. Every
* tap source rises along the shape of the core's tap 8, and the shared clock along the core's
* stop at its clock pins, both taken from the line run of the same sample and given below as
* tap_shape_0 to 4 and clock_shape_0 to 4, in seconds from the vdd/2 point. A stiff source is
* not kicked by its latch, so the offset of a test is exactly the distance between the two
* sources' vdd/2 points.
vrowclk row_clk 0 pwl(0 0 1n 0)

vrow0 row_tap0 0 pwl(0 0 1n 0)
xrow0 row_tap0 row_clk row_q0 vdd vss sample_latch
Crq0 row_q0 vss 5f

vrow1 row_tap1 0 pwl(0 0 1n 0)
xrow1 row_tap1 row_clk row_q1 vdd vss sample_latch
Crq1 row_q1 vss 5f

vrow2 row_tap2 0 pwl(0 0 1n 0)
xrow2 row_tap2 row_clk row_q2 vdd vss sample_latch
Crq2 row_q2 vss 5f

vrow3 row_tap3 0 pwl(0 0 1n 0)
xrow3 row_tap3 row_clk row_q3 vdd vss sample_latch
Crq3 row_q3 vss 5f

vrow4 row_tap4 0 pwl(0 0 1n 0)
xrow4 row_tap4 row_clk row_q4 vdd vss sample_latch
Crq4 row_q4 vss 5f

vrow5 row_tap5 0 pwl(0 0 1n 0)
xrow5 row_tap5 row_clk row_q5 vdd vss sample_latch
Crq5 row_q5 vss 5f

vrow6 row_tap6 0 pwl(0 0 1n 0)
xrow6 row_tap6 row_clk row_q6 vdd vss sample_latch
Crq6 row_q6 vss 5f

vrow7 row_tap7 0 pwl(0 0 1n 0)
xrow7 row_tap7 row_clk row_q7 vdd vss sample_latch
Crq7 row_q7 vss 5f

vrow8 row_tap8 0 pwl(0 0 1n 0)
xrow8 row_tap8 row_clk row_q8 vdd vss sample_latch
Crq8 row_q8 vss 5f

vrow9 row_tap9 0 pwl(0 0 1n 0)
xrow9 row_tap9 row_clk row_q9 vdd vss sample_latch
Crq9 row_q9 vss 5f

vrow10 row_tap10 0 pwl(0 0 1n 0)
xrow10 row_tap10 row_clk row_q10 vdd vss sample_latch
Crq10 row_q10 vss 5f

vrow11 row_tap11 0 pwl(0 0 1n 0)
xrow11 row_tap11 row_clk row_q11 vdd vss sample_latch
Crq11 row_q11 vss 5f

vrow12 row_tap12 0 pwl(0 0 1n 0)
xrow12 row_tap12 row_clk row_q12 vdd vss sample_latch
Crq12 row_q12 vss 5f

vrow13 row_tap13 0 pwl(0 0 1n 0)
xrow13 row_tap13 row_clk row_q13 vdd vss sample_latch
Crq13 row_q13 vss 5f

vrow14 row_tap14 0 pwl(0 0 1n 0)
xrow14 row_tap14 row_clk row_q14 vdd vss sample_latch
Crq14 row_q14 vss 5f

vrow15 row_tap15 0 pwl(0 0 1n 0)
xrow15 row_tap15 row_clk row_q15 vdd vss sample_latch
Crq15 row_q15 vss 5f

vrow16 row_tap16 0 pwl(0 0 1n 0)
xrow16 row_tap16 row_clk row_q16 vdd vss sample_latch
Crq16 row_q16 vss 5f

.options klu

* every run starts with the latches holding 0, which the first test needs
.ic v(row_q0)=0 v(row_q1)=0 v(row_q2)=0 v(row_q3)=0 v(row_q4)=0 v(row_q5)=0 v(row_q6)=0 v(row_q7)=0 v(row_q8)=0
.ic v(row_q9)=0 v(row_q10)=0 v(row_q11)=0 v(row_q12)=0 v(row_q13)=0 v(row_q14)=0 v(row_q15)=0 v(row_q16)=0

.control
set num_threads=1
setplot const
let line_vdd = @vdd[dc]
let line_half = 0.5*line_vdd
set line_vdd = "$&line_vdd"
set line_half = "$&line_half"

* EDGE SHAPES
setplot const
let shape_tap = vector(5)
let shape_clock = vector(5)
let shape_level = vector(5)
foreach j 0 1 2 3 4
  let shape_tap[$j] = tap_shape_$j
  let shape_clock[$j] = clock_shape_$j
end
let shape_level[0] = 0
let shape_level[1] = 0.2
let shape_level[2] = 0.5
let shape_level[3] = 0.8
let shape_level[4] = 1

* LATCH SEARCH
* The row clock rises three times: at c1 for the test holding 0 (the latches start at 0), at
* c2 for 0.6 ns to set 1, and at c3 for the test holding 1. Each tap rises near c1, stays high
* through c2, falls, and rises again near c3. A latch that reads 1 had its tap early enough, so
* its sampling point lies later. Tests keep the clock high 2.5 ns, as the half reference period
* of the channel does, and are read 2.3 ns after the clock. At slow_cold a read 1.1 ns after
* the clock moved the point holding 1 by 6 ps, because an undecided latch reads as the value it
* held. Both points of every latch are bisected in the same runs until every interval is 2 ps
* or less with a reading on each side, and the point is taken at the middle, to 1 ps. The first
* bracket reaches 64 ps, about six sigma, either side of the corner's points without mismatch,
* told apart by vdd. A side that was never read moves out by 128 ps once the interval has
* closed. The runs take steps of up to 50 ps, which only the quiet holds reach.
let latch_c1 = 0.5e-9
let latch_c2 = 3.7e-9
let latch_c3 = 5.2e-9
let latch_read0 = latch_c1 + 2.3e-9
let latch_read1 = latch_c3 + 2.3e-9
let latch_end = latch_c3 + 2.4e-9
set latch_end = "$&latch_end"
let latch_centre0 = 7.9e-12
let latch_centre1 = 7.1e-12
let latch_half = 64e-12
if $line_vdd < 1.71
  let latch_centre0 = 30.4e-12
  let latch_centre1 = 38.6e-12
end
if $line_vdd > 1.89
  let latch_centre0 = 4.1e-12
  let latch_centre1 = 6.4e-12
end
let latch_lo0 = vector(17)*0 + latch_centre0 - latch_half
let latch_hi0 = vector(17)*0 + latch_centre0 + latch_half
let latch_lo1 = vector(17)*0 + latch_centre1 - latch_half
let latch_hi1 = vector(17)*0 + latch_centre1 + latch_half
let latch_lok0 = vector(17)*0
let latch_hik0 = vector(17)*0
let latch_lok1 = vector(17)*0
let latch_hik1 = vector(17)*0
let latch_off0 = (latch_lo0 + latch_hi0)/2
let latch_off1 = (latch_lo1 + latch_hi1)/2
let latch_undecided = 0

* row clock
set clock_pwl = ( 0 0 )
foreach c 1 2 3
  foreach j 0 1 2 3 4
    let edge = latch_c$c + shape_clock[$j]
    let level = shape_level[$j]*$line_vdd
    set clock_pwl = ( $clock_pwl $&edge $&level )
  end
  if $c < 3
    let edge = latch_c$c + 2.5e-9
    if $c = 2
      let edge = latch_c$c + 0.6e-9
    end
    let bottom = edge + 60e-12
    set clock_pwl = ( $clock_pwl $&edge $line_vdd $&bottom 0 )
  end
end
alter vrowclk pwl = [ $clock_pwl ]
save v(row_q0) v(row_q1) v(row_q2) v(row_q3) v(row_q4) v(row_q5) v(row_q6) v(row_q7) v(row_q8)
save v(row_q9) v(row_q10) v(row_q11) v(row_q12) v(row_q13) v(row_q14) v(row_q15) v(row_q16)
let latch_fall = latch_c2 + 0.3e-9
let latch_bottom = latch_fall + 60e-12

set latch_step = 0
set latch_done = 0
while $latch_step < 12
  setplot const
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    set tap_pwl = ( 0 0 )
    foreach j 0 1 2 3 4
      let edge = latch_c1 + latch_off0[$k] + shape_tap[$j]
      let level = shape_level[$j]*$line_vdd
      set tap_pwl = ( $tap_pwl $&edge $&level )
    end
    set tap_pwl = ( $tap_pwl $&latch_fall $line_vdd $&latch_bottom 0 )
    foreach j 0 1 2 3 4
      let edge = latch_c3 + latch_off1[$k] + shape_tap[$j]
      let level = shape_level[$j]*$line_vdd
      set tap_pwl = ( $tap_pwl $&edge $&level )
    end
    alter vrow$k pwl = [ $tap_pwl ]
  end

  tran 10p $latch_end 0 50p

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran level0 find v(row_q$k) at=$&latch_read0
    meas tran level1 find v(row_q$k) at=$&latch_read1
    if latch_hi0[$k] - latch_lo0[$k] > 2.001e-12
      if level0 > $line_half
        let const.latch_lo0[$k] = latch_off0[$k]
        let const.latch_lok0[$k] = 1
      else
        let const.latch_hi0[$k] = latch_off0[$k]
        let const.latch_hik0[$k] = 1
      end
    end
    if latch_hi1[$k] - latch_lo1[$k] > 2.001e-12
      if level1 > $line_half
        let const.latch_lo1[$k] = latch_off1[$k]
        let const.latch_lok1[$k] = 1
      else
        let const.latch_hi1[$k] = latch_off1[$k]
        let const.latch_hik1[$k] = 1
      end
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

  * NEXT OFFSETS
  * A closed interval is no longer read, and its tap is parked 60 ps late, where the latch
  * decides at once. A probe at the boundary would leave it regenerating slowly in every run.
  setplot const
  set latch_open = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if latch_hi0[$k] - latch_lo0[$k] < 2.001e-12
      if latch_lok0[$k] < 1
        let latch_lo0[$k] = latch_hi0[$k] - 2*latch_half
      end
      if latch_hik0[$k] < 1
        let latch_hi0[$k] = latch_lo0[$k] + 2*latch_half
      end
    end
    if latch_hi1[$k] - latch_lo1[$k] < 2.001e-12
      if latch_lok1[$k] < 1
        let latch_lo1[$k] = latch_hi1[$k] - 2*latch_half
      end
      if latch_hik1[$k] < 1
        let latch_hi1[$k] = latch_lo1[$k] + 2*latch_half
      end
    end
    if latch_hi0[$k] - latch_lo0[$k] > 2.001e-12
      set latch_open = 1
    end
    if latch_hi1[$k] - latch_lo1[$k] > 2.001e-12
      set latch_open = 1
    end
    let latch_off0[$k] = (latch_lo0[$k] + latch_hi0[$k])/2
    let latch_off1[$k] = (latch_lo1[$k] + latch_hi1[$k])/2
    if latch_hi0[$k] - latch_lo0[$k] < 2.001e-12
      let latch_off0[$k] = latch_hi0[$k] + 60e-12
    end
    if latch_hi1[$k] - latch_lo1[$k] < 2.001e-12
      let latch_off1[$k] = latch_hi1[$k] + 60e-12
    end
  end

  let latch_widest = vecmax(latch_hi0 - latch_lo0)
  if vecmax(latch_hi1 - latch_lo1) > latch_widest
    let latch_widest = vecmax(latch_hi1 - latch_lo1)
  end
  let latch_next = $latch_step + 1
  set latch_step = "$&latch_next"
  let latch_widest_ps = latch_widest*1e12
  echo "latch search: run $latch_step, widest interval $&latch_widest_ps ps"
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
let point0 = (latch_lo0 + latch_hi0)/2
let point1 = (latch_lo1 + latch_hi1)/2
let point = (point0 + point1)/2
let shift = point1 - point0
let point_dev = point - mean(point)
let latch_sigma_ps = 1e12*sqrt(mean(point_dev*point_dev)*17/16)
let latch_worst_ps = 1e12*vecmax(abs(point_dev))
let history_ps = 1e12*vecmax(abs(shift))
let history_mean_ps = 1e12*mean(shift)
let latch_mean_ps = 1e12*mean(point)
let latch_resolution_ps = 1e12*latch_widest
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
* run time for the CI report
rusage all
.endc
.end
