jitter estimate of the delay unit at its switching point, at the end of the range
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/bias_gen.spice
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u
xpump vss vdd vss vdd vcn ibias vdd vss charge_pump

* LOCK POINT
* vcn where 32 units span 10 ns at each corner's supply
.param vcn_lock = {vdd < 1.7 ? 1.01 : (vdd > 1.9 ? 0.88 : 0.93)}
vcn vcns 0 {vcn_lock}
Rcn vcns vcn 1k
xbias vcn vcp ibias vdd vss bias_gen

* UNIT UNDER TEST
* loaded as in the line: its own tap latch and wire, then the next slice
vin in 0 dc 0.9 ac 1
xs1 in t1 vss q1 vcn vcp vdd vss tdc_slice
xs2 t1 t2 vss q2 vcn vcp vdd vss tdc_slice
Itest 0 xs1.xunit.mid dc 0 ac 0

.control
op
let vh = 0.5*v(vdd)
set vhalf = "$&vh"

* SWITCHING POINT
dc vin 0 2 0.002
meas dc vtrip when v(xs1.xunit.mid)=$vhalf fall=1
set vtrip = "$&vtrip"
alter vin dc = $vtrip
op
let istage = abs(@m.xs1.xunit.xns1.msky130_fd_pr__nfet_01v8[id])
set istage = "$&istage"
let istage_ua = istage*1e6
echo "stage_current_ua = $&istage_ua"

* NOISE CURRENT AT THE SWITCHING NODE
* Output noise over the node impedance squared, read near 200 MHz (one over the 5 ns range).
* Slower noise, flicker most of all, moves an edge little within one measurement.
noise v(xs1.xunit.mid) vin dec 10 1e6 1e9
* the spectra are the plot before the integrated noise
setplot previous
let sv = onoise_spectrum[23]
set sv = "$&sv"
alter vin ac = 0
alter Itest ac = 1
ac dec 10 1e6 1e9
let zout = abs(v(xs1.xunit.mid))[23]
let si = $sv*$sv/(zout*zout)
echo "noise_current_a2_hz = $&si"

* JITTER ESTIMATE
* The node integrates the noise current over one stage delay, so
* sigma_t^2 = si * t_stage / (2 I^2). A locked unit is 312.5 ps, two stages.
* The end of the range is 34 stages from the hit: input dummy and 16 units.
let tstage = 156.25e-12
let sigma_stage = sqrt(si*tstage/2)/$istage
let stage_ps = sigma_stage*1e12
let jitter = sqrt(34)*stage_ps
echo "jitter_stage_ps = $&stage_ps"
echo "jitter_ps = $&jitter"
.endc
.end
