delay range of both lines at the reset level and at the charge pump floor
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/tdc_core.spice
.include $ROOT/cells/bias_gen.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u

* PUMP FLOOR
* a pump copy with down held on against half its current; it settles at its floor
xpump vss vdd vdd vss vss vfloor ibias vdd vss charge_pump
Ihalf vdd vfloor 5u

* CONTROL VOLTAGE
vcn vcns 0 {vdd}
Rcn vcns vcn 1k
xbias vcn vcp ibias vdd vss bias_gen

* LINES
* one rising edge into each line through a 100 ohm source; the 15 ns window follows it
vin ins 0 pwl(0 0 1n 0 1.06n {vdd})
Rin ins in 100
Rstart ins start 100
xchain in tap0 tap32 q0 q2 q23 q33 vcn vcp vdd vss dll_chain
xcore start vss vcn vcp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd vss tdc_core
Cw_start start vss 2f

* LINE STATE
* At the floor the taps' DC levels are set by leakage alone. Each transient starts from the
* line's logic state with the input low, which a running line holds when vcn drops.
.ic v(xchain.t0)=0 v(xchain.t1)=0 v(xchain.t2)=0 v(xchain.t3)=0 v(xchain.t4)=0 v(xchain.t5)=0 v(xchain.t6)=0 v(xchain.t7)=0 v(xchain.t8)=0 v(xchain.t9)=0 v(xchain.t10)=0 v(xchain.t11)=0 v(xchain.t12)=0 v(xchain.t13)=0 v(xchain.t14)=0 v(xchain.t15)=0 v(xchain.t16)=0
.ic v(xchain.t17)=0 v(xchain.t18)=0 v(xchain.t19)=0 v(xchain.t20)=0 v(xchain.t21)=0 v(xchain.t22)=0 v(xchain.t23)=0 v(xchain.t24)=0 v(xchain.t25)=0 v(xchain.t26)=0 v(xchain.t27)=0 v(xchain.t28)=0 v(xchain.t29)=0 v(xchain.t30)=0 v(xchain.t31)=0 v(xchain.t32)=0 v(xchain.t33)=0
.ic v(xcore.t0)=0 v(xcore.t1)=0 v(xcore.t2)=0 v(xcore.t3)=0 v(xcore.t4)=0 v(xcore.t5)=0 v(xcore.t6)=0 v(xcore.t7)=0 v(xcore.t8)=0 v(xcore.t9)=0 v(xcore.t10)=0 v(xcore.t11)=0 v(xcore.t12)=0 v(xcore.t13)=0 v(xcore.t14)=0 v(xcore.t15)=0 v(xcore.t16)=0 v(xcore.t17)=0

.options klu

.control
save v(vdd) v(in) v(start) v(vcn) v(vcp) v(xchain.t0) v(xchain.t32) v(xcore.t0) v(xcore.t16) v(vfloor)
op
let vh = 0.5*v(vdd)
let vsup = v(vdd)
let floor_v = v(vfloor)
set vhalf = "$&vh"
set vsupply = "$&vsup"
set vfloor = "$&floor_v"
echo "pump_floor_v = $vfloor"

* RESET LEVEL
alter vcn dc = $vsupply
tran 20p 16n
meas tran t_in when v(in)=$vhalf rise=1
meas tran t_dll0 when v(xchain.t0)=$vhalf rise=1
meas tran t_dll32 when v(xchain.t32)=$vhalf rise=1
meas tran t_tdc0 when v(xcore.t0)=$vhalf rise=1
meas tran t_tdc16 when v(xcore.t16)=$vhalf rise=1
meas tran vcp_reset avg v(vcp) from=0 to=1n
let fastest = (t_dll32 - t_dll0)*1e9
let dll_unit = (t_dll32 - t_dll0)/32*1e12
let tdc_unit = (t_tdc16 - t_tdc0)/16*1e12
echo "fastest_ns = $&fastest"
echo "dll_unit_fast_ps = $&dll_unit"
let unit_error = 100*abs(tdc_unit - dll_unit)/dll_unit
echo "tdc_unit_fast_ps = $&tdc_unit"
echo "unit_match_pct = $&unit_error"
echo "vcp_at_reset_v = $&vcp_reset"

* PUMP FLOOR LEVEL
* tap 32 may not switch inside the window; the window length is then a lower bound
alter vcn dc = $vfloor
tran 20p 16n
meas tran t_in when v(in)=$vhalf rise=1
meas tran vcp_floor avg v(vcp) from=0 to=1n
meas tran v32_max max v(xchain.t32) from=0 to=16n
meas tran v0_max max v(xchain.t0) from=0 to=16n
let slowest = (16e-9 - t_in)*1e9
if v32_max > $vhalf
  meas tran t_dll32 when v(xchain.t32)=$vhalf rise=1
  let slowest = (t_dll32 - t_in)*1e9
  echo "tap 32 switched inside the window"
else
  echo "tap 32 did not switch inside the window; slowest_ns is the window length"
end
if v0_max > $vhalf
  meas tran t_dll0 when v(xchain.t0)=$vhalf rise=1
  if v32_max > $vhalf
    let dll_unit = (t_dll32 - t_dll0)/32*1e12
    echo "dll_unit_slow_ps = $&dll_unit"
  end
end
echo "slowest_ns = $&slowest"
echo "vcp_at_floor_v = $&vcp_floor"
* run time for the CI report
rusage all
.endc
.end
