* 32-unit DLL chain between two dummy slices; latch clocks held low but on taps 0, 2, 23 and 33
.subckt dll_chain in tap0 tap32 q0 q2 q23 q33 vcn vcp vdd vss

* SLICES
* taps 0 and 2 are sampled at each tap 32 edge for the lock window
xs0 in t0 tap32 q0 vcn vcp vdd vss tdc_slice
xs1 t0 t1 vss q1 vcn vcp vdd vss tdc_slice
xs2 t1 t2 tap32 q2 vcn vcp vdd vss tdc_slice
xs3 t2 t3 vss q3 vcn vcp vdd vss tdc_slice
xs4 t3 t4 vss q4 vcn vcp vdd vss tdc_slice
xs5 t4 t5 vss q5 vcn vcp vdd vss tdc_slice
xs6 t5 t6 vss q6 vcn vcp vdd vss tdc_slice
xs7 t6 t7 vss q7 vcn vcp vdd vss tdc_slice
xs8 t7 t8 vss q8 vcn vcp vdd vss tdc_slice
xs9 t8 t9 vss q9 vcn vcp vdd vss tdc_slice
xs10 t9 t10 vss q10 vcn vcp vdd vss tdc_slice
xs11 t10 t11 vss q11 vcn vcp vdd vss tdc_slice
xs12 t11 t12 vss q12 vcn vcp vdd vss tdc_slice
xs13 t12 t13 vss q13 vcn vcp vdd vss tdc_slice
xs14 t13 t14 vss q14 vcn vcp vdd vss tdc_slice
xs15 t14 t15 vss q15 vcn vcp vdd vss tdc_slice
xs16 t15 t16 vss q16 vcn vcp vdd vss tdc_slice
xs17 t16 t17 vss q17 vcn vcp vdd vss tdc_slice
xs18 t17 t18 vss q18 vcn vcp vdd vss tdc_slice
xs19 t18 t19 vss q19 vcn vcp vdd vss tdc_slice
xs20 t19 t20 vss q20 vcn vcp vdd vss tdc_slice
xs21 t20 t21 vss q21 vcn vcp vdd vss tdc_slice
xs22 t21 t22 vss q22 vcn vcp vdd vss tdc_slice
* taps 23 and 33 are sampled at each tap 0 edge for the slip check and the end of acquisition
xs23 t22 t23 tap0 q23 vcn vcp vdd vss tdc_slice
xs24 t23 t24 vss q24 vcn vcp vdd vss tdc_slice
xs25 t24 t25 vss q25 vcn vcp vdd vss tdc_slice
xs26 t25 t26 vss q26 vcn vcp vdd vss tdc_slice
xs27 t26 t27 vss q27 vcn vcp vdd vss tdc_slice
xs28 t27 t28 vss q28 vcn vcp vdd vss tdc_slice
xs29 t28 t29 vss q29 vcn vcp vdd vss tdc_slice
xs30 t29 t30 vss q30 vcn vcp vdd vss tdc_slice
xs31 t30 t31 vss q31 vcn vcp vdd vss tdc_slice
xs32 t31 t32 vss q32 vcn vcp vdd vss tdc_slice
xs33 t32 t33 tap0 q33 vcn vcp vdd vss tdc_slice

* TAP BUFFERS
* identical pairs on tap 0 and tap 32, each with two latch clocks, so both PFD paths match
XPa1 ax t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa1 ax t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa2 tap0 ax vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNa2 tap0 ax vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb1 bx t32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb1 bx t32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb2 tap32 bx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNb2 tap32 bx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_tap0 tap0 vss 3f
Cw_tap32 tap32 vss 3f
.ends
