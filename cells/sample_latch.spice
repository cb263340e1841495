.subckt sample_latch d clk q vdd vss
* INPUT BUFFER
* d sees only this inverter (about 2.0 fF), whatever clk and q do. Its NMOS threshold against the
* tap's slow edge sets the sampling point: at 0.42 by 0.15 um, without that device's threshold
* spread the latch's sigma at typical fell from 14 to 5 ps (doc/failures/unit-and-latch-mismatch.md).
* At 0.55 by 0.25 um it carries about 40 % of that spread. Its long L keeps it weak and the PMOS
* is 0.64 um, so the DLL chain's 34 idle latches, whose input inverters switch on every slow tap
* edge, draw less crowbar current than with 0.84 and 0.42 um devices at L 0.15.
XPI e d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNI e d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* complement for the sense amplifier. A smaller PMOS here loads e less, and e's faster edge
* spreads the sampling point less
XPF f e vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNF f e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE AMPLIFIER
* tail wider than the pair for a short integration window
XNT tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* input pair
XNA pa f tail vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB pb e tail vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* regenerative pair, minimum size for a small time constant
XNCA outa outb pa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCB outb outa pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge while clk is low
XPPA outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPB outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LATCH
* NAND pair holds q through the precharge phase. The q side is wider for its 5 fF load
XPS1 q outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPS2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNS1 q outa ns vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNS2 ns qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPR1 qb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR1 qb outb nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR2 nr q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
