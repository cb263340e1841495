* delay-locked 16-bin TDC channel
.subckt dll_tdc ref en hit ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 valid ready vcn vcp vdd vss

* LOOP
xctrl ref en up dnb qw0 qw2 q23 q33 ibias refg rsta rstb run boost ready vdd vss loop_ctrl
xchain refg tap0 tap32 qw0 qw2 q23 q33 vcn vcp vdd vss dll_chain
xpfd tap0 tap32 rsta rstb up upb dn dnb vdd vss pfd
xpump up upb dn dnb boost vcn ibias vdd vss charge_pump
xcap vcn run vdd vss loop_cap
xbias vcn vcp ibias vdd vss bias_gen

* MEASUREMENT
xhit hit ref run vcn vcp start stop vdd vss hit_ctrl
xcore start stop vcn vcp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd vss tdc_core

* VALID BUFFER
XPv1 vx q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNv1 vx q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPv2 valid vx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNv2 valid vx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ROUTING
Cw_vcn vcn vss 40f
Cw_vcp vcp vss 60f
Cw_ref ref vss 10f
Cw_refg refg vss 5f
Cw_start start vss 2f
Cw_ready ready vss 5f
.ends
