loop gain of the bias generator broken at the OTA output, over vcn from the lock point to vdd
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/bias_gen.spice

* SUPPLY AND BIAS
* separate zero-volt supplies for the OTA and the rest of the generator give their currents
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u
* the pump supplies the channel's ibias diode, with boost off and its output parked on its own node
xpump vss vdd vss vdd vss vpark ibias vdd vss charge_pump
vpark vpark 0 {0.5*vdd}

* CONTROL VOLTAGE
* vcn is held by a source, as the loop capacitor holds it at these frequencies, so the
* external 1 pF on vcn does not enter this loop
vcn vcn 0 {vdd}

* LOOP
* Middlebrook double injection at the break: Vinj in series, Iinj into the load side
xsense vcn vcp x vref comp ibias vdd_sense vss bias_sense
xota x vref vota comp ibias vdd_ota vss ota
Vinj vcp vota dc 0 ac 0
Iinj vss vcp dc 0 ac 0
Cext_vcp vcp vss 0

* OPERATING POINT GUESSES
* The loop's nodes at each corner's lock point, told apart by vdd. A nodeset is only a starting
* guess. A poor one costs time, and the answer moves only within the solver's tolerance.
.nodeset v(vcp)={vdd < 1.71 ? 0.437 : (vdd > 1.89 ? 1.35 : 0.862)}
.nodeset v(x)={vdd < 1.71 ? 1.043 : (vdd > 1.89 ? 0.75 : 0.918)}
.nodeset v(vref)={vdd < 1.71 ? 1.039 : (vdd > 1.89 ? 0.741 : 0.913)}
.nodeset v(xota.o1)={vdd < 1.71 ? 0.433 : (vdd > 1.89 ? 1.065 : 0.726)}
.nodeset v(xota.d1)={vdd < 1.71 ? 0.483 : (vdd > 1.89 ? 1.195 : 0.803)}

* INPUT RANGE
* a second OTA as a unity-gain follower, driven around vref
xfollow fin fout fout fcomp ibias vdd vss ota
vfin fin 0 {0.5*vdd}
* the follower's nodes near vref, without which the sweep's points fall back to gmin stepping
.nodeset v(fout)={0.5*vdd}
.nodeset v(xfollow.o1)={vdd < 1.71 ? 0.422 : (vdd > 1.89 ? 1.078 : 0.725)}
.nodeset v(xfollow.d1)={vdd < 1.71 ? 0.498 : (vdd > 1.89 ? 1.173 : 0.804)}
.option klu

.include $ROOT/benches/lock_point.inc

.control
set num_threads=1

* LOCK POINT FIGURES
* From the lock search's last operating point: vcp over the output sink's saturation voltage
* (model vdsat), OTA current and generator power
let vsup = v(vdd)
set vsupply = "$&vsup"
let vref_now = v(vref)
set vref_lock = "$&vref_now"
let sink_vdsat = @m.xota.xs1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (v(vcp) - sink_vdsat)*1e3
let ota_ua = -i(vdd_ota)*1e6
let power = -(i(vdd_ota) + i(vdd_sense))*v(vdd)*1e6
echo "sink_vdsat_v = $&sink_vdsat"
echo "vcp_margin_mv = $&margin"
echo "ota_current_ua = $&ota_ua"
echo "bias_power_uw = $&power"
destroy all

* FOLLOWER ERROR OVER VREF +- 150 mV
let range_lo = $vref_lock - 0.15
let range_hi = $vref_lock + 0.15
set range_lo = "$&range_lo"
set range_hi = "$&range_hi"
dc vfin $range_lo $range_hi 0.025
let input_error = vecmax(abs(v(fout) - v(fin)))*1e3
echo "input_error_mv = $&input_error"
destroy all

* CASES
* vcn at the lock point and in 0.3 V steps above it up to vdd, each bare and with 2 pF on
* vcp. Above the lock point the pull-up may no longer match the pull-down: vcp then rests at
* vss, the loop has no crossover, and every higher vcn pins it harder, so the sweep ends
* there. The lock point must have a crossover, or the deck stops. Its vcp is the lock search's.
set pm_worst = 1000
set fc_worst = 0
set ugf_worst = 1000
set fc_lock = 0
set step = 0
set vcn_now = "$vcn_lock"
set vcp_op = "$vcp_lock"
set more = 1
while $more = 1
  alter vcn dc = $vcn_now
  alter Cext_vcp = 0
  if $step > 0
    op
    let vcp_op = v(vcp)
    set vcp_op = "$&vcp_op"
    destroy all
  end

  set pinned = 0
  if $vcp_op < 5e-3
    set pinned = 1
  end
  if $pinned = 1
    if $step = 0
      echo "lock point without a crossover: vcp $vcp_op V"
      quit 1
    end
    echo "case vcn $vcn_now V: vcp $vcp_op V at vss, no crossover"
    set more = 0
  else
    foreach load 0 2e-12
      alter Cext_vcp = $load

      * voltage injection
      alter @Vinj[acmag] = 1
      alter @Iinj[acmag] = 0
      ac dec 20 1k 1g
      let tv = -v(vota)/v(vcp)
      let aota = v(vota)/(v(x) - v(vref))
      set vplot = $curplot

      * current injection
      alter @Vinj[acmag] = 0
      alter @Iinj[acmag] = 1
      ac dec 20 1k 1g
      let ti = i(Vinj)/(1 - i(Vinj))
      let tvv = {$vplot}.tv
      let t = (tvv*ti - 1)/(tvv + ti + 2)
      let gain_db = db(t)
      let phase = 180/pi*cph(t)
      let ota_db = db({$vplot}.aota)
      let peak = vecmax(gain_db)
      if peak < 0
        if $step = 0
          echo "lock point without a crossover"
          quit 1
        end
        echo "case vcn $vcn_now V, load $load F: vcp $vcp_op V, no crossover"
      else
        meas ac fc when gain_db=0 fall=last
        meas ac phase_c find phase at=fc
        meas ac fu when ota_db=0 fall=last
        let pm = 180 + phase_c
        let fc_mhz = fc/1e6
        let fu_mhz = fu/1e6
        echo "case vcn $vcn_now V, load $load F: vcp $vcp_op V, $&pm deg at $&fc_mhz MHz, OTA alone $&fu_mhz MHz"
        if pm < $pm_worst
          set pm_worst = "$&pm"
          set fc_worst = "$&fc_mhz"
        end
        if $step = 0
          if fu_mhz < $ugf_worst
            set ugf_worst = "$&fu_mhz"
          end
          if $load = 0
            set fc_lock = "$&fc_mhz"
          end
        end
      end
      destroy all
    end

    * next point: 0.3 V up, vdd last, and vdd at once when it is closer than 0.15 V
    if $vcn_now > $vsupply - 0.001
      set more = 0
    else
      let next_vcn = $vcn_now + 0.3
      if next_vcn > $vsupply - 0.15
        let next_vcn = $vsupply
      end
      set vcn_now = "$&next_vcn"
    end
  end
  let next_step = $step + 1
  set step = "$&next_step"
end
echo "pm_deg = $pm_worst"
echo "fc_mhz = $fc_worst"
echo "fc_lock_mhz = $fc_lock"
echo "ota_ugf_mhz = $ugf_worst"
* run time for the CI report
rusage all
.endc
.end
