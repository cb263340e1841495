bias generator start-up from the ibias step, vcp from either rail, bare and with the maximum external load
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/bias_gen.spice
.option klu

* SUPPLY AND BIAS
* ibias is held at 10 uA while the lock point is found; the cases then step it from 0 at 5 ns
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias pwl(0 10u 5n 10u 6n 10u)
xpump vss vdd vss vdd vss vpark ibias vdd vss charge_pump
vpark vpark 0 {0.5*vdd}

* GENERATOR
* vcn is held by a source at the lock point
vcn vcn 0 {vdd}
xbias vcn vcp ibias vdd vss bias_gen
Cext_vcp vcp vss 0

* The cases start with ibias at 0, far from these guesses, and their operating points still take
* gmin stepping.
.include $ROOT/benches/bias_guess.inc

* RAIL PRESET
* Until the ibias step one of these devices holds vcp at a rail, and both are off after it.
* They stand for whatever left vcp there and add about 2 fF to vcp.
Xpreset_hi vcp hold_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_lo vcp hold_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vhold_hi hold_hi 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd})
vhold_lo hold_lo 0 pwl(0 0 5n 0 5.1n 0)

.include $ROOT/benches/lock_point.inc

.control
set num_threads=1
alter vcn dc = $vcn_lock
alter @Iib[pwl] = [ 0 0 5n 0 6n 10u ]
let vsup = @vdd[dc]
set vsup = "$&vsup"

* CASES
* 1 and 2 start with vcp at vdd, 3 and 4 at vss; 2 and 4 add 2 pF on vcp (the 1 pF on vcn
* sits on the source). Settling is the time from the ibias step until vcp stays within 5 mV of
* its value at 350 ns; a case still moving by 1 mV over its last 100 ns is unsettled.
* Slew is the mean slope between 20 and 80 % of the move, on the loaded cases.
set settle_worst = 0
set slew_worst = 1000
set unsettled = 0
foreach case 1 2 3 4
  if $case < 3
    alter @vhold_hi[pwl] = [ 0 0 5n 0 5.1n $vsup ]
    alter @vhold_lo[pwl] = [ 0 0 5n 0 5.1n 0 ]
  else
    alter @vhold_hi[pwl] = [ 0 $vsup 5n $vsup 5.1n $vsup ]
    alter @vhold_lo[pwl] = [ 0 $vsup 5n $vsup 5.1n 0 ]
  end
  set loaded = 0
  if $case = 2
    set loaded = 1
  end
  if $case = 4
    set loaded = 1
  end
  if $loaded = 1
    alter Cext_vcp = 2e-12
  else
    alter Cext_vcp = 0
  end
  tran 0.5n 350n
  let vstart = v(vcp)[0]
  let vend = v(vcp)[length(v(vcp)) - 1]
  meas tran vlate find v(vcp) at=250n
  let drift = abs(vlate - vend)
  if drift > 1e-3
    echo "case $case: vcp from $&vstart V, still moving at 350 ns"
    set unsettled = 1
  else
    let err = abs(v(vcp) - vend)
    meas tran tlast when err=5m fall=last
    let settle = (tlast - 5n)*1e9
    echo "case $case: vcp from $&vstart V to $&vend V, settled in $&settle ns"
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end
    if $loaded = 1
      let v20 = vstart + 0.2*(vend - vstart)
      let v80 = vstart + 0.8*(vend - vstart)
      meas tran t20 when v(vcp)=v20 cross=1
      meas tran t80 when v(vcp)=v80 cross=1
      let slew = 0.6*abs(vend - vstart)/(t80 - t20)/1e6
      echo "case $case: slew $&slew V/us"
      if slew < $slew_worst
        set slew_worst = "$&slew"
      end
    end
  end
  destroy all
end
if $unsettled = 1
  echo "settle_ns = unsettled"
else
  echo "settle_ns = $settle_worst"
end
echo "slew_v_us = $slew_worst"
* run time for the CI report
rusage all
.endc
.end
