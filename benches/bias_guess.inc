* GENERATOR GUESSES
* The nodes of the channel's bias_gen, instance xbias, at each corner's lock point, told apart by
* vdd. A nodeset is only a starting guess. A poor one costs time, and the answer moves only within
* the solver's tolerance.
.nodeset v(vcp)={vdd < 1.71 ? 0.437 : (vdd > 1.89 ? 1.35 : 0.862)}
.nodeset v(xbias.x)={vdd < 1.71 ? 1.043 : (vdd > 1.89 ? 0.75 : 0.918)}
.nodeset v(xbias.vref)={vdd < 1.71 ? 1.039 : (vdd > 1.89 ? 0.741 : 0.913)}
.nodeset v(xbias.xota.o1)={vdd < 1.71 ? 0.433 : (vdd > 1.89 ? 1.065 : 0.726)}
.nodeset v(xbias.xota.d1)={vdd < 1.71 ? 0.483 : (vdd > 1.89 ? 1.195 : 0.803)}
