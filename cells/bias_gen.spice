* pull-up bias from a switching-state replica of the delay unit
.subckt bias_gen vcn vcp ibias vdd vss
Xsense vcn vcp x vref ibias vdd vss bias_sense
Xota x vref vcp ibias vdd vss ota
.ends

* Replica, reference and the shunt that holds the replica node. Kept as its own subcircuit so
* the ota bench can break the loop between the OTA output and the replica gate.
.subckt bias_sense vcn vcp x vref ibias vdd vss

* REPLICA
* one stage of delay_unit with both switches held on, at full size
XRPS rp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP x vss rp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN x vdd rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNS rn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SOURCE BIAS
XNB pb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SHUNT ON THE REPLICA NODE
* A source of 10.5 uA into x and a pfet level device from x with its gate at vss. Both carry
* the same current when x equals vref, so the replica balance is kept, and x sees 1/gm of the
* level device (about 4 kohm). A transmission gate to vref does not serve: at slow_cold both
* of its devices sit at threshold at mid-rail, and its conductance spans 270:1 over the corners.
* Level at 0.1 uA/um (gm/ID 16 to 22); L=0.2 with bulk at vdd places x at 0.51, 0.64 and 0.37
* of vdd at typical, slow_cold and fast_hot, inside the OTA input range at each.
XSX x pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5
XLX xl vss x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5
* Sinks of 1.4 times the level current cap how much the level device can absorb, so that a
* large replica error moves x fully and drives the OTA hard instead of being clamped.
XLS xl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=5
Cw_x x vss 20f

* REFERENCE
* one fifth of the shunt, with the same sink, so vref is the level that x takes at balance
XSR vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLR rl vss vref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS rl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends
