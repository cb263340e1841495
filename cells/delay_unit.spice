* current-starved inverter pair, non-inverting
.subckt delay_unit in out vcn vcp vdd vss

* FIRST STAGE
* PMOS starve sized at slow_cold: 32 units at vcn = vdd, vcp = 0 take 6.5 ns there
XPS1 np1 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 mid in np1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid in nn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lock at vcn 0.88 to 1.05 V, gm/ID 6 to 9, so K*Icp/C is 0.2 to 0.45 a cycle
XNS1 nn1 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SECOND STAGE
XPS2 np2 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid np2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 out mid nn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 nn2 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends
