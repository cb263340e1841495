* UNIT UNDER TEST
* The drawn slice is simulated extracted, where device and inner net names are lost, so the
* unit under test is the schematic delay_unit with the slice's own latch (clock idle low) and
* the next extracted slice as its load. Cw_tap stands for the output half of the drawn tap
* track (1.8 fF for a whole tap in the slice extraction).
* The input sits at the unit's switching point by a servo that acts only at DC: its filter pole
* is at 0.16 uHz, so the loop is open at every noise frequency.
vin in trip dc 0 ac 1
Eservo servo 0 xdut.mid half 100
Rservo servo trip 1g
Cservo trip 0 1
vhalf half 0 {0.5*vdd}
xdut in tap vcn vcp vdd vss delay_unit
xlatch tap vss qdut vdd vss sample_latch
Cw_tap tap vss 0.9f
xnext tap tap_next vss qnext vcn vcp vdd vss tdc_slice
Itest 0 xdut.mid dc 0 ac 0
* the unit's nodes at its switching point, guesses like the generator's
.nodeset v(trip)={vdd < 1.71 ? 0.781 : (vdd > 1.89 ? 0.965 : 0.899)}
.nodeset v(xdut.mid)={vdd < 1.71 ? 0.818 : (vdd > 1.89 ? 1.0 : 0.909)}
.nodeset v(tap)={vdd < 1.71 ? 0.331 : (vdd > 1.89 ? 0.668 : 0.793)}

.control
* KLU breaks .noise, so the analyses below run on the sparse solver
option sparse
set num_threads=1

* SWITCHING POINT
* The servo already holds the unit there at the lock search's last operating point.
let vtrip = v(trip)
let vmid = v(xdut.mid)
echo "switching_point_v = $&vtrip"
echo "mid_at_switching_point_v = $&vmid"
let istage = abs(@m.xdut.xns1.msky130_fd_pr__nfet_01v8[id])
set istage = "$&istage"
let istage_ua = istage*1e6
echo "stage_current_ua = $&istage_ua"
destroy all

* NOISE CURRENT AT THE SWITCHING NODE
* Output noise over the node impedance squared, read near 200 MHz (one over the 5 ns range).
* Slower noise, flicker most of all, moves an edge little within one measurement.
noise v(xdut.mid) vin dec 10 1e6 1e9
* the spectra are the plot before the integrated noise
setplot previous
let sv = onoise_spectrum[23]
set sv = "$&sv"
alter vin ac = 0
alter Itest ac = 1
ac dec 10 1e6 1e9
let zout = abs(v(xdut.mid))[23]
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
* run time for the CI report
rusage all
.endc
