* LINES ON VCN AND VCP
* The bench drives node vcn from a source named vcn and biases vcp with its own generator.
* The DLL chain here is the trim chain. The TDC line's 18 units and the stop path's unit
* complete the channel's load on both control voltages; their latches load only the taps.
vtrim trim_src 0 pulse(0 {vdd} 1n 60p 60p 20n 40n)
Rtrim trim_src trim_in 100
xtrim trim_in trim_tap0 trim_tap32 trim_q0 trim_q2 trim_q23 trim_q33 vcn vcp vdd vss dll_chain
xload0 vss load0 vcn vcp vdd vss delay_unit
xload1 vdd load1 vcn vcp vdd vss delay_unit
xload2 vss load2 vcn vcp vdd vss delay_unit
xload3 vdd load3 vcn vcp vdd vss delay_unit
xload4 vss load4 vcn vcp vdd vss delay_unit
xload5 vdd load5 vcn vcp vdd vss delay_unit
xload6 vss load6 vcn vcp vdd vss delay_unit
xload7 vdd load7 vcn vcp vdd vss delay_unit
xload8 vss load8 vcn vcp vdd vss delay_unit
xload9 vdd load9 vcn vcp vdd vss delay_unit
xload10 vss load10 vcn vcp vdd vss delay_unit
xload11 vdd load11 vcn vcp vdd vss delay_unit
xload12 vss load12 vcn vcp vdd vss delay_unit
xload13 vdd load13 vcn vcp vdd vss delay_unit
xload14 vss load14 vcn vcp vdd vss delay_unit
xload15 vdd load15 vcn vcp vdd vss delay_unit
xload16 vss load16 vcn vcp vdd vss delay_unit
xload17 vdd load17 vcn vcp vdd vss delay_unit
xload_stop vss load_stop vcn vcp vdd vss delay_unit
Cw_load_vcp vcp vss 60f
Cw_load_vcn vcn vss 40f

* PARKED CHAIN GUESSES
* The trim input is low at every operating point, the lock search's included, so every tap
* rests near 0 V. A nodeset is only a starting guess. Without these the taps break direct Newton
* and every operating point falls back to gmin stepping.
.nodeset v(xtrim.t0)=0 v(xtrim.t1)=0 v(xtrim.t2)=0 v(xtrim.t3)=0 v(xtrim.t4)=0 v(xtrim.t5)=0
.nodeset v(xtrim.t6)=0 v(xtrim.t7)=0 v(xtrim.t8)=0 v(xtrim.t9)=0 v(xtrim.t10)=0 v(xtrim.t11)=0
.nodeset v(xtrim.t12)=0 v(xtrim.t13)=0 v(xtrim.t14)=0 v(xtrim.t15)=0 v(xtrim.t16)=0 v(xtrim.t17)=0
.nodeset v(xtrim.t18)=0 v(xtrim.t19)=0 v(xtrim.t20)=0 v(xtrim.t21)=0 v(xtrim.t22)=0 v(xtrim.t23)=0
.nodeset v(xtrim.t24)=0 v(xtrim.t25)=0 v(xtrim.t26)=0 v(xtrim.t27)=0 v(xtrim.t28)=0 v(xtrim.t29)=0
.nodeset v(xtrim.t30)=0 v(xtrim.t31)=0 v(xtrim.t32)=0 v(xtrim.t33)=0 v(trim_tap0)=0 v(trim_tap32)=0

* corner temperature, read by the lock search to pick its seed
Block_temp lock_temp 0 V=temper

.control
* LOCK POINT
* Newton steps on the logarithm of the 32-unit delay. The first point is a seed picked by the
* supply and temperature (the search, not the seed, sets the result), the first step takes a
* slope of -3.9 per volt of vcn, and later steps the secant through the last two points. A point where tap 32 has
* not switched by the end of the window takes the window as its delay, a lower bound, which
* still moves the next point the right way. Every point runs at 20 ps steps in a 13 ns window,
* and the search ends within 5 ps of 10 ns.
set num_threads=1
let lock_top_v = @vdd[dc]
let lock_half = 0.5*lock_top_v
set lock_half = "$&lock_half"
set lock_top_v = "$&lock_top_v"
op
let lock_temp = v(lock_temp)
set lock_temp = "$&lock_temp"
destroy all
let lock_seed = 0.996
if $lock_top_v < 1.71
  let lock_seed = 1.068
  if $lock_temp > 50
    let lock_seed = 1.131
  end
end
if $lock_top_v > 1.89
  let lock_seed = 0.982
end
set lock_x = "$&lock_seed"
set lock_step = 0
set lock_done = 0
while $lock_step < 8
  alter vcn dc = $lock_x
  tran 10p 13n 0 20p
  let lock_t0 = 13e-9
  let lock_t32 = 13e-9
  if vecmax(v(trim_tap0)) > $lock_half
    meas tran lock_e0 when v(trim_tap0)=$lock_half rise=1
    let lock_t0 = lock_e0
  end
  if vecmax(v(trim_tap32)) > $lock_half
    meas tran lock_e32 when v(trim_tap32)=$lock_half rise=1
    let lock_t32 = lock_e32
  end
  let lock_delay = lock_t32 - lock_t0 + 1e-12
  let lock_g = ln(lock_delay/10e-9)
  let lock_ns = lock_delay*1e9
  if lock_t32 < 13e-9
    echo "lock search: vcn $lock_x V, 32 units $&lock_ns ns"
  else
    echo "lock search: vcn $lock_x V, tap 32 still low, 32 units over $&lock_ns ns"
  end
  if abs(lock_delay - 10e-9) < 5e-12
    set lock_done = 1
    destroy all
    break
  end

  * next point
  let lock_slope = -3.9
  if $lock_step > 0
    let lock_slope = (lock_g - $lock_g_prev)/($lock_x - $lock_x_prev)
    if lock_slope > -0.5
      let lock_slope = -3.9
    end
  end
  let lock_new = $lock_x - lock_g/lock_slope
  if lock_new > $lock_top_v
    let lock_new = $lock_top_v
  end
  if lock_new < 0.45
    let lock_new = 0.45
  end
  set lock_x_prev = "$lock_x"
  set lock_g_prev = "$&lock_g"
  set lock_x = "$&lock_new"
  destroy all
  let lock_next = $lock_step + 1
  set lock_step = "$&lock_next"
end
if $lock_done = 0
  echo "lock search: no lock point within 5 ps after 8 steps"
  quit 1
end

* The trim chain is parked, and the bench goes on with vcn at the lock point and vcp from its
* generator. This operating point stays the current plot, and the bench reads it instead of
* solving the same circuit again.
alter @vtrim[pulse] = [ 0 0 1n 60p 60p 20n 40n ]
set vcn_lock = "$lock_x"
alter vcn dc = $vcn_lock
op
let lock_vcp = v(vcp)
set vcp_lock = "$&lock_vcp"
echo "vcn_lock_v = $vcn_lock"
echo "vcp_lock_v = $vcp_lock"
.endc
