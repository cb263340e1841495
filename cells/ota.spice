* two-stage OTA, NMOS input pair, cascode compensation into the load mirror
.subckt ota inp inn out comp ibias vdd vss

* BIAS
* ibias is the gate of the channel's 10 uA diode (W=2 L=1). XB1 copies about 2.1 uA, and the
* stage currents come from nbias units (W=2 L=0.5, 2.1 uA, 1 uA/um) that keep saturation down
* to 0.1 V, where the output sits at slow_cold.
XB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gate one PMOS diode below vdd, so the load mirror keeps 0.18 V at slow_cold
XB5 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT STAGE
* tail of three units, 6.3 uA, for 25 V/us into the compensation capacitor
XT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Triode degeneration (about 75 kohm) sets the pair's gm near 1/R, so the loop crosses over
* near 10 MHz at the typical lock point. The full-size replica of the stronger unit (starve
* W 4.0, L 0.15) has several times the earlier unit's gain from vcp to x.
XD1 s1 vdd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 s2 vdd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak inversion keeps Vgs low for the input range at slow_cold and fast_hot
XI1 d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2 o1 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* One more unit on each side raises the cascode current to 5.3 uA. Its gm puts the
* compensation zero (gm/Cc) above the crossover at the highest replica gain.
XE1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2 o1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODED LOAD MIRROR
XL1 p3 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 comp d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 d1 vcasp p3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2 o1 vcasp comp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* The class A sink of 14 units (29 uA) pulls a 3 pF output down at 10 V/us. A weaker sink lets
* the loaded loop slew only downwards after an overshoot and ring for over 200 ns.
XO out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS12 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS13 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS14 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINDUP CLAMP
XK6 kd o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKD kd kd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM k kd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKS k pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKE k k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKC o1 k vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4 as=4 pd=20 ps=20

* COMPENSATION
* 0.25 pF from the output into the cascode source (comp), not into o1. A plain Miller capacitor
* leaves the second pole at gm/CL, about 15 MHz with 2.7 pF on vcp.
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
