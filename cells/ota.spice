* two-stage Miller OTA with NMOS input pair and a pull-down slew boost
.subckt ota inp inn out ibias vdd vss

* BIAS
* ibias is the gate of the channel's 10 uA diode (W=2 L=1, 5 uA/um), whose mirrors need 0.2 V.
* The stage currents come instead from nbias at 1 uA/um (gm/ID 15 to 20), so the tail and the
* output sink keep saturation down to 0.1 V, where vcp sits at slow_cold.
XB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* two units to charge nbias quickly at start-up
XB4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Cw_nbias nbias vss 3f

* INPUT STAGE
* tail of four nbias units, 8.4 uA, for 17 V/us into Cc
X5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* weak inversion (0.26 uA/um, gm/ID 22) keeps Vgs low: the input range is widest at fast_hot
X1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
X2 o1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load unit at 1 uA/um with L=0.3 for a low Vsg, which sets the upper input limit at slow_cold
X3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
X4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_d1 d1 vss 2f
Cw_o1 o1 vss 3f

* OUTPUT STAGE
* four load units at the load's density against eight nbias units, 16.8 uA, so no systematic offset
X6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
X7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* COMPENSATION
* nulling pair in parallel: o1 sits low at slow_cold, where only the nfet conducts, and high at
* fast_hot, where only the pfet does
XZN o1 vdd cz vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZP o1 vss cz vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.5 pF, bottom plate on the driven output
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* SLEW BOOST
* X9 copies a quarter of the output pfet current and is compared with one nbias unit at b.
* When the output pfet falls below half its bias, as when vcp must fall from vdd, the deficit
* is mirrored with a gain of 36 into a pull-down on out. Idle, b sits at vdd and nothing flows.
X9 b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
X10 b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X19 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
X20 g8 b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
X17 g8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X8 out g8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
.ends
