* SUPPLY AND BIAS
* the pump supplies the channel's ibias diode, with boost off and its output parked on its own node
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u
xpump vss vdd vss vdd vss vpark ibias vdd vss charge_pump
vpark vpark 0 {0.5*vdd}

* GENERATOR
* vcn is held by a source, as the loop capacitor holds it, and vcp follows through the generator
vcn vcn 0 {vdd}
xbias vcn vcp ibias vdd vss bias_gen

.include $ROOT/benches/bias_guess.inc
