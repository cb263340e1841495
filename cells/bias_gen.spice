* pull-up bias from a switching-state replica of the delay unit
.subckt bias_gen vcn vcp ibias vdd vss
Xsense vcn vcp x vref comp ibias vdd vss bias_sense
Xota x vref vcp comp ibias vdd vss ota
.ends

* Replica, reference, shunt and start-up pull-down. Kept as its own subcircuit so the ota bench
* can break the loop between the OTA output and vcp.
.subckt bias_sense vcn vcp x vref comp ibias vdd vss

* REPLICA
* The second stage of delay_unit with both switches held on, at full size. A half-size copy was tried
* on the earlier unit: the minimum width leaves its NMOS switch full size and its NMOS starve
* narrow, and vcp moved by -40 mV at typical and -260 mV at sf.
XRPS rp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP x vss rp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN x vdd rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNS rn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SOURCE BIAS
XNB pb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SHUNT ON THE REPLICA NODE
* Three sources of 2.1 uA into x and three pfet level devices from x with their gates at vss.
* Both carry the same current when x equals vref, so the replica balance is kept, and x sees
* 1/gm of the level devices. The replica gain from vcp to x follows the starve pFET's gm, which
* the stronger unit (W 4.0, L 0.15) raises several times, and the OTA's gm is set to suit.
* Level devices at 0.1 uA/um and L=0.2 with bulk at vdd place x at 0.51, 0.64 and 0.37 of vdd
* at typical, slow_cold and fast_hot, inside the OTA input range at each.
XSX1 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSX2 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSX3 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLX1 xl vss x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLX2 xl vss x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLX3 xl vss x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Sinks of 1.4 times the level current cap how much the level devices can absorb, so that a
* large replica error moves x fully and drives the OTA hard instead of being clamped.
XLS1 xl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLS2 xl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLS3 xl ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Cw_x x vss 10f

* REFERENCE
* one third of the shunt, so vref is the level that x takes at balance
XSR vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLR rl vss vref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* twice the shunt's sink ratio, so vref falls from vdd within 20 ns of the ibias step
XRS rl ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=3.18 ps=3.18

* START-UP PULL-DOWN
* Small copies of the replica starves compare the pull-up that vcp gives with the pull-down
* that vcn asks for. The nfet copy is long, so at every lock point it carries well under the
* pfet copy's current and weak sits at vdd. When vcp is so high that the pull-up falls below
* that share (vcp starting at vdd), the difference is mirrored about 60 times into a pull-down on vcp
* and 19 times into comp, which carries the compensation capacitor's current while vcp falls.
* The pfet copy has the unit's L = 0.15 and the nfet copy L = 16, so the pull-down is off at
* the fast_hot lock point too, where vcp sits 0.63 V below vdd. With copies sized for the
* earlier unit it stayed on at lock, sank about 25 uA from vcp against the OTA, and closed a
* second, faster loop on vcp that took the margin at fast_hot to 28 degrees.
XWP weak vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN weak vcn wn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in series, so the pull-down waits for ibias like the rest of the generator
XWE wn ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 70 nA from the shunt's mirror, so weak reaches vdd and the comp mirror is fully off at lock
XWL weak pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWD weak weak vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWM pull weak vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38
XWC comp weak vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD pull pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bleeds pull to vss once weak returns high; without it the pull-down stays half on at slow_cold
XPL pull ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU vcp pull vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends
