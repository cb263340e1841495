* loop capacitor with its reset switch
.subckt loop_cap vcn run vdd vss

* 2 pF, top plate on vcn so the bottom-plate parasitic sits on vss
XC vcn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* RESET TO VDD WHILE RUN IS LOW
* About 95 uA at slow_cold brings 3.25 pF (with the 1 pF external load) from 0 V to vdd in about
* 70 ns, inside the 160 ns hold. Off, it leaks about 50 pA at fast_hot.
XMR vcn run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
