* LINES ON VCN AND VCP
* The bench drives node vcn from a source named vcn and biases vcp with its own generator.
* The DLL chain here is the trim chain. The TDC line's 18 units and the stop path's unit
* complete the channel's load on both control voltages; their latches load only the taps.
vtrim trim_src 0 pulse(0 {vdd} 1n 60p 60p 20n 40n)
Rtrim trim_src trim_in 100
xtrim trim_in trim_tap0 trim_tap32 vcn vcp vdd vss dll_chain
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

.control
* LOCK POINT
* Newton steps on the logarithm of the 32-unit delay: the first step takes a slope of 4 per
* volt of vcn, which holds near every corner's lock point, and later steps the secant through
* the last two points. Every point runs at 20 ps steps in a 12 ns window, so all points read
* the same way. Where tap 32 has not switched by the end of the window, twice the delay to
* tap 16 stands in for the step; only a point with both taps switched can end the search,
* within 5 ps of 10 ns (usually the third point).
set num_threads=1
op
let lock_half = 0.5*v(vdd)
set lock_half = "$&lock_half"
let lock_top_v = v(vdd)
set lock_top_v = "$&lock_top_v"
destroy all
set lock_x = 0.95
set lock_step = 0
set lock_done = 0
while $lock_step < 8
  alter vcn dc = $lock_x
  tran 10p 12n 0 20p
  set lock_whole = 0
  let lock_delay = 24e-9
  if vecmax(v(trim_tap0)) > $lock_half
    meas tran lock_e0 when v(trim_tap0)=$lock_half rise=1
    if vecmax(v(trim_tap32)) > $lock_half
      meas tran lock_e32 when v(trim_tap32)=$lock_half rise=1
      let lock_delay = lock_e32 - lock_e0
      set lock_whole = 1
    else
      if vecmax(v(xtrim.t16)) > $lock_half
        meas tran lock_e16 when v(xtrim.t16)=$lock_half rise=1
        let lock_delay = 2*(lock_e16 - lock_e0)
      end
    end
  end
  let lock_g = ln(lock_delay/10e-9)
  let lock_err = abs(lock_delay - 10e-9)
  let lock_ns = lock_delay*1e9
  if $lock_whole = 1
    echo "lock search: vcn $lock_x V, 32 units $&lock_ns ns"
    if lock_err < 5e-12
      set lock_done = 1
    end
  else
    echo "lock search: vcn $lock_x V, 32 units about $&lock_ns ns from tap 16"
  end
  if $lock_done = 1
    destroy all
    break
  end

  * next point
  if $lock_step = 0
    let lock_new = $lock_x + lock_g/4
  else
    let lock_slope = (lock_g - $lock_g_prev)/($lock_x - $lock_x_prev)
    if lock_slope > -0.5
      let lock_slope = -4
    end
    let lock_new = $lock_x - lock_g/lock_slope
  end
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

* The trim chain is left idle and the bench goes on with vcn at the lock point and vcp from
* its generator.
alter @vtrim[pulse] = [ 0 0 1n 60p 60p 20n 40n ]
set vcn_lock = "$lock_x"
alter vcn dc = $vcn_lock
op
let lock_vcp = v(vcp)
set vcp_lock = "$&lock_vcp"
echo "vcn_lock_v = $vcn_lock"
echo "vcp_lock_v = $vcp_lock"
destroy all
.endc
