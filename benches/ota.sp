loop gain of the bias generator broken at the OTA output, with the vcp load of the channel
.include $ROOT/cells/bias_gen.spice

* CONDITIONS
* vcn at the lock point of the corner, picked from the supply
.param vcn_lock = {vdd < 1.71 ? 1.01 : (vdd > 1.89 ? 0.88 : 0.93)}
vlock lock 0 {vcn_lock}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u
Rib vdd ibias 10meg
* the pump supplies the channel's ibias diode; its output is parked on its own node
xpump vss vdd vss vdd vpark ibias vdd vss charge_pump
vpark vpark 0 {0.5*vdd}

* CONTROL VOLTAGE
vcn vcns 0 {vcn_lock}
Rcn vcns vcn 10k
Cext_vcn vcn vss 0

* LOOP
* Middlebrook double injection at the break: Vinj in series, Iinj into the load side
xsense vcn vcp x vref ibias vdd vss bias_sense
xota x vref vota ibias vdd vss ota
Vinj vcp vota dc 0 ac 0
Iinj vss vcp dc 0 ac 0

* VCP LOAD
* 34 DLL units, 18 TDC units and the stop unit; idle inputs alternate as in a chain at rest
Cw_vcp vcp vss 200f
Cext_vcp vcp vss 0
xu0 vss u0 vcn vcp vdd vss delay_unit
xu1 vdd u1 vcn vcp vdd vss delay_unit
xu2 vss u2 vcn vcp vdd vss delay_unit
xu3 vdd u3 vcn vcp vdd vss delay_unit
xu4 vss u4 vcn vcp vdd vss delay_unit
xu5 vdd u5 vcn vcp vdd vss delay_unit
xu6 vss u6 vcn vcp vdd vss delay_unit
xu7 vdd u7 vcn vcp vdd vss delay_unit
xu8 vss u8 vcn vcp vdd vss delay_unit
xu9 vdd u9 vcn vcp vdd vss delay_unit
xu10 vss u10 vcn vcp vdd vss delay_unit
xu11 vdd u11 vcn vcp vdd vss delay_unit
xu12 vss u12 vcn vcp vdd vss delay_unit
xu13 vdd u13 vcn vcp vdd vss delay_unit
xu14 vss u14 vcn vcp vdd vss delay_unit
xu15 vdd u15 vcn vcp vdd vss delay_unit
xu16 vss u16 vcn vcp vdd vss delay_unit
xu17 vdd u17 vcn vcp vdd vss delay_unit
xu18 vss u18 vcn vcp vdd vss delay_unit
xu19 vdd u19 vcn vcp vdd vss delay_unit
xu20 vss u20 vcn vcp vdd vss delay_unit
xu21 vdd u21 vcn vcp vdd vss delay_unit
xu22 vss u22 vcn vcp vdd vss delay_unit
xu23 vdd u23 vcn vcp vdd vss delay_unit
xu24 vss u24 vcn vcp vdd vss delay_unit
xu25 vdd u25 vcn vcp vdd vss delay_unit
xu26 vss u26 vcn vcp vdd vss delay_unit
xu27 vdd u27 vcn vcp vdd vss delay_unit
xu28 vss u28 vcn vcp vdd vss delay_unit
xu29 vdd u29 vcn vcp vdd vss delay_unit
xu30 vss u30 vcn vcp vdd vss delay_unit
xu31 vdd u31 vcn vcp vdd vss delay_unit
xu32 vss u32 vcn vcp vdd vss delay_unit
xu33 vdd u33 vcn vcp vdd vss delay_unit
xu34 vss u34 vcn vcp vdd vss delay_unit
xu35 vdd u35 vcn vcp vdd vss delay_unit
xu36 vss u36 vcn vcp vdd vss delay_unit
xu37 vdd u37 vcn vcp vdd vss delay_unit
xu38 vss u38 vcn vcp vdd vss delay_unit
xu39 vdd u39 vcn vcp vdd vss delay_unit
xu40 vss u40 vcn vcp vdd vss delay_unit
xu41 vdd u41 vcn vcp vdd vss delay_unit
xu42 vss u42 vcn vcp vdd vss delay_unit
xu43 vdd u43 vcn vcp vdd vss delay_unit
xu44 vss u44 vcn vcp vdd vss delay_unit
xu45 vdd u45 vcn vcp vdd vss delay_unit
xu46 vss u46 vcn vcp vdd vss delay_unit
xu47 vdd u47 vcn vcp vdd vss delay_unit
xu48 vss u48 vcn vcp vdd vss delay_unit
xu49 vdd u49 vcn vcp vdd vss delay_unit
xu50 vss u50 vcn vcp vdd vss delay_unit
xu51 vdd u51 vcn vcp vdd vss delay_unit
xu52 vss u52 vcn vcp vdd vss delay_unit

.control
set num_threads=1
save v(vdd) v(lock) v(vcp) v(vota) v(x) v(vref) i(Vinj)
op
let vsup = v(vdd)
let vlk = v(lock)
set vsupply = "$&vsup"
set vlock = "$&vlk"

* CASES
* 1 and 2: vcn at the lock point, 3 and 4: vcn at vdd. 2 and 4 add 2 pF on vcp and 1 pF on vcn.
* Only cases 3 and 4 may lack a crossover: the pull-up cannot match there and vcp rests at vss.
* A lock case without one stops the deck on a failed measure.
foreach case 1 2 3 4
  let at_rail = 0
  alter vcn dc = $vlock
  if $case > 2
    let at_rail = 1
    alter vcn dc = $vsupply
  end
  alter Cext_vcp = 0
  alter Cext_vcn = 0
  if $case = 2
    alter Cext_vcp = 2e-12
    alter Cext_vcn = 1e-12
  end
  if $case = 4
    alter Cext_vcp = 2e-12
    alter Cext_vcn = 1e-12
  end
  set rail_case = "$&at_rail"
  op
  let vcp_op = v(vcp)
  echo "case $case, vcp at $&vcp_op V"

  * voltage injection
  alter @Vinj[acmag] = 1
  alter @Iinj[acmag] = 0
  ac dec 50 1k 1g
  let tv = -v(vota)/v(vcp)
  set vplot = $curplot

  * current injection
  alter @Vinj[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 50 1k 1g
  let ti = i(Vinj)/(1 - i(Vinj))
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let gain_db = db(t)
  let phase = 180/pi*cph(t)
  let peak = vecmax(gain_db)
  let saturated = 0
  if $rail_case = 1
    if peak < 0
      let saturated = 1
    end
  end
  if saturated = 1
    echo "no crossover, loop held at the rail"
    echo "peak_gain_db = $&peak"
  else
    meas ac fc when gain_db=0 fall=last
    meas ac phase_c find phase at=fc
    let pm = 180 + phase_c
    let fc_mhz = fc/1e6
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&fc_mhz"
  end
end
.endc
.end
