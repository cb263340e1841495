* LINES ON VCN AND VCP
* The bench drives node vcn from a source named vcn and biases vcp with its own generator.
* The DLL chain here is the trim chain. The TDC line's 18 units and the stop path's unit
* complete the channel's load on both control voltages; their latches load only the taps.
vtrim trim_src 0 pulse(0 {vdd} 1n 60p 60p 20n 40n)
Rtrim trim_src trim_in 100
xtrim trim_in trim_tap0 trim_tap32 trim_q23 trim_q33 vcn vcp vdd vss dll_chain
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
* Secant on the logarithm of the 32-unit delay, from two points near every corner's lock.
* A point where tap 32 has not switched by the end of the window takes the window as its
* delay, a lower bound, which still moves the next point the right way. The first three
* points run at 50 ps steps in a 17 ns window (they read 0.6 % slow); only a 20 ps point in
* a 13 ns window may end the search.
set num_threads=1
op
let lock_half = 0.5*v(vdd)
set lock_half = "$&lock_half"
let lock_top_v = v(vdd)
set lock_top_v = "$&lock_top_v"
destroy all
set lock_x0 = 0.95
set lock_x1 = 1.05
set lock_g0 = 0
set lock_x = 0.95
set lock_step = 0
set lock_done = 0
while $lock_step < 8
  if $lock_step = 1
    set lock_x = "$lock_x1"
  end
  if $lock_step > 1
    let lock_new = $lock_x1 - $lock_g1*($lock_x1 - $lock_x0)/($lock_g1 - $lock_g0)
    if lock_new > $lock_top_v
      let lock_new = $lock_top_v
    end
    if lock_new < 0.45
      let lock_new = 0.45
    end
    set lock_x0 = "$lock_x1"
    set lock_g0 = "$lock_g1"
    set lock_x1 = "$&lock_new"
    set lock_x = "$lock_x1"
  end

  alter vcn dc = $lock_x
  set lock_window = 13e-9
  if $lock_step < 3
    set lock_window = 17e-9
    tran 10p 17n 0 50p
  else
    tran 10p 13n 0 20p
  end
  let lock_t0 = $lock_window
  let lock_t32 = $lock_window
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
  let lock_err = abs(lock_delay - 10e-9)
  let lock_ns = lock_delay*1e9
  echo "lock search: vcn $lock_x V, 32 units $&lock_ns ns"
  if $lock_step = 0
    set lock_g0 = "$&lock_g"
  end
  if $lock_step > 0
    set lock_g1 = "$&lock_g"
  end
  if $lock_step > 2
    if lock_err < 5e-12
      set lock_done = 1
    end
  end
  destroy all
  if $lock_done = 1
    break
  end
  let lock_next = $lock_step + 1
  set lock_step = "$&lock_next"
end
if $lock_done = 0
  echo "lock search: no lock point within 5 ps after 8 steps"
  quit 1
end

* the bench goes on with vcn at the lock point and vcp from its generator
set vcn_lock = "$lock_x"
alter vcn dc = $vcn_lock
op
let lock_vcp = v(vcp)
set vcp_lock = "$&lock_vcp"
echo "vcn_lock_v = $vcn_lock"
echo "vcp_lock_v = $vcp_lock"
destroy all
.endc
