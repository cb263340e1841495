dll_tdc channel from power-up with en high, vcn at 0 V and vcp at vdd
* written by benches/top_deck.py; edit the generator, not this deck
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/tdc_core.spice
.include $ROOT/cells/hit_ctrl.spice
.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/dll_tdc.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u

* STIMULI
* 100 ohm sources with 60 ps edges stand in for the pad drivers
vref refs 0 pulse(0 {vdd} 2.50000n 60p 60p 4.94000n 10n)
Rref refs ref 100
ven ens 0 {vdd}
Ren ens en 1k
vhit hits 0 pwl(0.00000n 0 19.00000n 0 19.06000n {vdd} 21.03000n {vdd} 21.09000n 0 500.15625n 0
+ 500.21625n {vdd} 502.18625n {vdd} 502.24625n 0 552.34375n 0 552.40375n {vdd} 554.37375n {vdd}
+ 554.43375n 0 560.78125n 0 560.84125n {vdd} 562.81125n {vdd} 562.87125n 0 569.21875n 0
+ 569.27875n {vdd} 571.24875n {vdd} 571.30875n 0 577.65625n 0 577.71625n {vdd} 579.68625n {vdd}
+ 579.74625n 0 592.50000n 0 592.56000n {vdd} 594.53000n {vdd} 594.59000n 0 595.50000n 0
+ 595.56000n {vdd} 597.53000n {vdd} 597.59000n 0 613.30000n 0 613.36000n {vdd} 615.33000n {vdd}
+ 615.39000n 0 628.59375n 0 628.65375n {vdd} 630.62375n {vdd} 630.68375n 0 631.40625n 0
+ 631.46625n {vdd} 633.43625n {vdd} 633.49625n 0)
Rhit hits hit 100

* CHANNEL
xdut ref en hit ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 valid ready vcn vcp vdd vss dll_tdc

* OUTPUT LOADS
* decoder flop inputs and wiring
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f
Cq16 q16 0 5f
Cvalid valid 0 5f
Cready ready 0 5f

* CODE WORD
* observer only: bit k is latch k read at half the supply
Bcode codeword 0 V = 1*u(v(q0)-{vdd/2}) + 2*u(v(q1)-{vdd/2}) + 4*u(v(q2)-{vdd/2}) + 8*u(v(q3)-{vdd/2}) + 16*u(v(q4)-{vdd/2}) + 32*u(v(q5)-{vdd/2}) + 64*u(v(q6)-{vdd/2}) + 128*u(v(q7)-{vdd/2}) + 256*u(v(q8)-{vdd/2}) + 512*u(v(q9)-{vdd/2}) + 1024*u(v(q10)-{vdd/2}) + 2048*u(v(q11)-{vdd/2}) + 4096*u(v(q12)-{vdd/2}) + 8192*u(v(q13)-{vdd/2}) + 16384*u(v(q14)-{vdd/2}) + 32768*u(v(q15)-{vdd/2}) + 65536*u(v(q16)-{vdd/2})

* POWER-UP STATE
* vcn empty, vcp at the supply and the power-on reset capacitor empty, with en high
.ic v(vcn)=0 v(vcp)={vdd} v(xdut.xctrl.pork)=0

* MEASURES
* the power window, at 10 Mhit/s, is also the window of the static phase error
.meas tran sched_ten param='0.000000e+00'
.meas tran sched_tphase param='4.525300e-07'
.meas tran sched_tphase_end param='5.525300e-07'
.meas tran code_enlow find v(codeword) at=27.53000n
.meas tran code_power find v(codeword) at=507.53000n
.meas tran vcn_max max v(vcn) from=452.53000n to=552.53000n
.meas tran vcn_min min v(vcn) from=452.53000n to=552.53000n
.meas tran vcn_mean avg v(vcn) from=452.53000n to=552.53000n
.meas tran vcp_max max v(vcp) from=452.53000n to=552.53000n
.meas tran vcp_min min v(vcp) from=452.53000n to=552.53000n
.meas tran vcp_mean avg v(vcp) from=452.53000n to=552.53000n
.meas tran ivdd_power avg i(vdd) from=452.53000n to=552.53000n
.meas tran ivdd_idle avg i(vdd) from=2n to=20.00000n
.meas tran vdd_level find v(vdd) at=1n
.meas tran ready_at when v(ready)={vdd/2} rise=1
.meas tran th_b0 when v(hit)={vdd/2} rise=1 td=551.37375n
.meas tran tr_b0 when v(ref)={vdd/2} rise=1 td=551.53000n
.meas tran ts_b0 when v(xdut.stop)={vdd/2} rise=1 td=552.03000n
.meas tran t0_b0 when v(xdut.xcore.t0)={vdd/2} rise=1 td=552.37375n
.meas tran code_b0 find v(codeword) at=557.53000n
.meas tran th_b5 when v(hit)={vdd/2} rise=1 td=559.81125n
.meas tran tr_b5 when v(ref)={vdd/2} rise=1 td=561.53000n
.meas tran ts_b5 when v(xdut.stop)={vdd/2} rise=1 td=562.03000n
.meas tran t0_b5 when v(xdut.xcore.t0)={vdd/2} rise=1 td=560.81125n
.meas tran code_b5 find v(codeword) at=567.53000n
.meas tran th_b10 when v(hit)={vdd/2} rise=1 td=568.24875n
.meas tran tr_b10 when v(ref)={vdd/2} rise=1 td=571.53000n
.meas tran ts_b10 when v(xdut.stop)={vdd/2} rise=1 td=572.03000n
.meas tran t0_b10 when v(xdut.xcore.t0)={vdd/2} rise=1 td=569.24875n
.meas tran code_b10 find v(codeword) at=577.53000n
.meas tran th_b15 when v(hit)={vdd/2} rise=1 td=576.68625n
.meas tran tr_b15 when v(ref)={vdd/2} rise=1 td=581.53000n
.meas tran ts_b15 when v(xdut.stop)={vdd/2} rise=1 td=582.03000n
.meas tran t0_b15 when v(xdut.xcore.t0)={vdd/2} rise=1 td=577.68625n
.meas tran t16_b15 when v(xdut.xcore.t16)={vdd/2} rise=1 td=577.68625n
.meas tran code_b15 find v(codeword) at=587.53000n
.meas tran code_edge find v(codeword) at=597.53000n
.meas tran code_over find v(codeword) at=607.53000n
.meas tran code_none find v(codeword) at=617.53000n
.meas tran code_clear find v(codeword) at=627.53000n
.meas tran code_double find v(codeword) at=637.53000n

* PFD INPUT EDGES
* edge k at tap 32 left tap 0 as edge k; 20 edges stay inside the run
.meas tran ea1 when v(xdut.tap0)={vdd/2} rise=1
.meas tran eb1 when v(xdut.tap32)={vdd/2} rise=1
.meas tran ea2 when v(xdut.tap0)={vdd/2} rise=2
.meas tran eb2 when v(xdut.tap32)={vdd/2} rise=2
.meas tran ea3 when v(xdut.tap0)={vdd/2} rise=3
.meas tran eb3 when v(xdut.tap32)={vdd/2} rise=3
.meas tran ea4 when v(xdut.tap0)={vdd/2} rise=4
.meas tran eb4 when v(xdut.tap32)={vdd/2} rise=4
.meas tran ea5 when v(xdut.tap0)={vdd/2} rise=5
.meas tran eb5 when v(xdut.tap32)={vdd/2} rise=5
.meas tran ea6 when v(xdut.tap0)={vdd/2} rise=6
.meas tran eb6 when v(xdut.tap32)={vdd/2} rise=6
.meas tran ea7 when v(xdut.tap0)={vdd/2} rise=7
.meas tran eb7 when v(xdut.tap32)={vdd/2} rise=7
.meas tran ea8 when v(xdut.tap0)={vdd/2} rise=8
.meas tran eb8 when v(xdut.tap32)={vdd/2} rise=8
.meas tran ea9 when v(xdut.tap0)={vdd/2} rise=9
.meas tran eb9 when v(xdut.tap32)={vdd/2} rise=9
.meas tran ea10 when v(xdut.tap0)={vdd/2} rise=10
.meas tran eb10 when v(xdut.tap32)={vdd/2} rise=10
.meas tran ea11 when v(xdut.tap0)={vdd/2} rise=11
.meas tran eb11 when v(xdut.tap32)={vdd/2} rise=11
.meas tran ea12 when v(xdut.tap0)={vdd/2} rise=12
.meas tran eb12 when v(xdut.tap32)={vdd/2} rise=12
.meas tran ea13 when v(xdut.tap0)={vdd/2} rise=13
.meas tran eb13 when v(xdut.tap32)={vdd/2} rise=13
.meas tran ea14 when v(xdut.tap0)={vdd/2} rise=14
.meas tran eb14 when v(xdut.tap32)={vdd/2} rise=14
.meas tran ea15 when v(xdut.tap0)={vdd/2} rise=15
.meas tran eb15 when v(xdut.tap32)={vdd/2} rise=15
.meas tran ea16 when v(xdut.tap0)={vdd/2} rise=16
.meas tran eb16 when v(xdut.tap32)={vdd/2} rise=16
.meas tran ea17 when v(xdut.tap0)={vdd/2} rise=17
.meas tran eb17 when v(xdut.tap32)={vdd/2} rise=17
.meas tran ea18 when v(xdut.tap0)={vdd/2} rise=18
.meas tran eb18 when v(xdut.tap32)={vdd/2} rise=18
.meas tran ea19 when v(xdut.tap0)={vdd/2} rise=19
.meas tran eb19 when v(xdut.tap32)={vdd/2} rise=19
.meas tran ea20 when v(xdut.tap0)={vdd/2} rise=20
.meas tran eb20 when v(xdut.tap32)={vdd/2} rise=20

* 50 ps steps keep the 32-unit delay within 0.8 % of a 5 ps run, at a third of its CPU time.
* KLU takes about a quarter less time than the default solver on this deck, with the same steps.
.options klu
.tran 50p 638.53000n

.save v(vdd) v(ref) v(hit) v(vcn) v(vcp) i(vdd) v(codeword) v(ready) v(xdut.tap0) v(xdut.tap32) v(xdut.stop) v(xdut.xcore.t0) v(xdut.xcore.t16)
.end
