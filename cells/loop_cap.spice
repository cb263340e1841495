* loop capacitor with its reset switch
.subckt loop_cap vcn run vdd vss

* 2 pF, top plate on vcn so the bottom-plate parasitic sits on vss
XC vcn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* RESET TO VDD WHILE RUN IS LOW
* L=2 holds leakage at fast_hot far under 10 nA and still charges 2 pF to vdd in about 100 ns
XMR vcn run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
