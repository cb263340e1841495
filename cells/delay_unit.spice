* current-starved inverter pair, non-inverting
.subckt delay_unit in out vcn vcp vdd vss

* FIRST STAGE
* PMOS side sized at slow_cold with the drawn slice's wiring: 32 units at vcn = vdd, vcp = 0 take
* about 6.5 ns there. The starve keeps the first cut's gate area (0.6 um2), so its mismatch and
* most of its load on vcp stay, and takes L = 0.15 for twice the current.
XPS1 np1 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 mid in np1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The NMOS switch turns on part-way up the previous unit's slow edge, so its threshold sets when
* the stage falls. At 0.42 um it gave most of the unit's mismatch: without its threshold spread the
* unit's sigma at typical fell from 5.0 to 2.8 % (doc/failures/unit-and-latch-mismatch.md). At the
* starve's 0.8 um it carries about half that spread, for 0.06 um2 more gate on the tap. The second
* stage's switch acts on the falling edge, which no latch reads, and stays at 0.42 um.
XN1 mid in nn1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* lock at vcn 0.9 to 1.1 V, gm/ID 6 to 9, so K*Icp/C is 0.15 to 0.25 a cycle
XNS1 nn1 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SECOND STAGE
XPS2 np2 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 out mid np2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out mid nn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 nn2 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends
