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
vhit hits 0 pwl(0.00000n 0 850.15625n 0 850.21625n {vdd} 852.18625n {vdd} 852.24625n 0 902.34375n 0
+ 902.40375n {vdd} 904.37375n {vdd} 904.43375n 0 910.78125n 0 910.84125n {vdd} 912.81125n {vdd}
+ 912.87125n 0 919.21875n 0 919.27875n {vdd} 921.24875n {vdd} 921.30875n 0 927.65625n 0
+ 927.71625n {vdd} 929.68625n {vdd} 929.74625n 0 942.50000n 0 942.56000n {vdd} 944.53000n {vdd}
+ 944.59000n 0 945.50000n 0 945.56000n {vdd} 947.53000n {vdd} 947.59000n 0 963.30000n 0
+ 963.36000n {vdd} 965.33000n {vdd} 965.39000n 0 978.59375n 0 978.65375n {vdd} 980.62375n {vdd}
+ 980.68375n 0 981.40625n 0 981.46625n {vdd} 983.43625n {vdd} 983.49625n 0)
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
* the power window, at 10 Mhit/s, ends with the window of the static phase error
.meas tran sched_ten param='0.000000e+00'
.meas tran sched_tphase param='8.525300e-07'
.meas tran sched_tphase_end param='9.025300e-07'
.meas tran sched_no_enlow param='1'
.meas tran code_power find v(codeword) at=857.53000n
.meas tran vcn_max max v(vcn) from=802.53000n to=902.53000n
.meas tran vcn_min min v(vcn) from=802.53000n to=902.53000n
.meas tran vcn_mean avg v(vcn) from=802.53000n to=902.53000n
.meas tran vcp_max max v(vcp) from=802.53000n to=902.53000n
.meas tran vcp_min min v(vcp) from=802.53000n to=902.53000n
.meas tran vcp_mean avg v(vcp) from=802.53000n to=902.53000n
.meas tran ivdd_power avg i(vdd) from=802.53000n to=902.53000n
.meas tran ivdd_idle avg i(vdd) from=2n to=20.00000n
.meas tran vdd_level find v(vdd) at=1n
.meas tran ready_at when v(ready)={vdd/2} rise=1
.meas tran ready_fall when v(ready)={vdd/2} fall=1
.meas tran th_b0 when v(hit)={vdd/2} rise=1 td=901.37375n
.meas tran tr_b0 when v(ref)={vdd/2} rise=1 td=901.53000n
.meas tran ts_b0 when v(xdut.stop)={vdd/2} rise=1 td=902.03000n
.meas tran t0_b0 when v(xdut.xcore.t0)={vdd/2} rise=1 td=902.37375n
.meas tran code_b0 find v(codeword) at=907.53000n
.meas tran th_b5 when v(hit)={vdd/2} rise=1 td=909.81125n
.meas tran tr_b5 when v(ref)={vdd/2} rise=1 td=911.53000n
.meas tran ts_b5 when v(xdut.stop)={vdd/2} rise=1 td=912.03000n
.meas tran t0_b5 when v(xdut.xcore.t0)={vdd/2} rise=1 td=910.81125n
.meas tran code_b5 find v(codeword) at=917.53000n
.meas tran th_b10 when v(hit)={vdd/2} rise=1 td=918.24875n
.meas tran tr_b10 when v(ref)={vdd/2} rise=1 td=921.53000n
.meas tran ts_b10 when v(xdut.stop)={vdd/2} rise=1 td=922.03000n
.meas tran t0_b10 when v(xdut.xcore.t0)={vdd/2} rise=1 td=919.24875n
.meas tran code_b10 find v(codeword) at=927.53000n
.meas tran th_b15 when v(hit)={vdd/2} rise=1 td=926.68625n
.meas tran tr_b15 when v(ref)={vdd/2} rise=1 td=931.53000n
.meas tran ts_b15 when v(xdut.stop)={vdd/2} rise=1 td=932.03000n
.meas tran t0_b15 when v(xdut.xcore.t0)={vdd/2} rise=1 td=927.68625n
.meas tran t16_b15 when v(xdut.xcore.t16)={vdd/2} rise=1 td=927.68625n
.meas tran code_b15 find v(codeword) at=937.53000n
.meas tran code_edge find v(codeword) at=947.53000n
.meas tran code_over find v(codeword) at=957.53000n
.meas tran code_none find v(codeword) at=967.53000n
.meas tran code_clear find v(codeword) at=977.53000n
.meas tran code_double find v(codeword) at=987.53000n

* PFD INPUT EDGES
* edge k at tap 32 left tap 0 as edge k, and the last tap 0 edge reaches tap 32 after the end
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
.meas tran ea21 when v(xdut.tap0)={vdd/2} rise=21
.meas tran eb21 when v(xdut.tap32)={vdd/2} rise=21
.meas tran ea22 when v(xdut.tap0)={vdd/2} rise=22
.meas tran eb22 when v(xdut.tap32)={vdd/2} rise=22
.meas tran ea23 when v(xdut.tap0)={vdd/2} rise=23
.meas tran eb23 when v(xdut.tap32)={vdd/2} rise=23
.meas tran ea24 when v(xdut.tap0)={vdd/2} rise=24
.meas tran eb24 when v(xdut.tap32)={vdd/2} rise=24
.meas tran ea25 when v(xdut.tap0)={vdd/2} rise=25
.meas tran eb25 when v(xdut.tap32)={vdd/2} rise=25
.meas tran ea26 when v(xdut.tap0)={vdd/2} rise=26
.meas tran eb26 when v(xdut.tap32)={vdd/2} rise=26
.meas tran ea27 when v(xdut.tap0)={vdd/2} rise=27
.meas tran eb27 when v(xdut.tap32)={vdd/2} rise=27
.meas tran ea28 when v(xdut.tap0)={vdd/2} rise=28
.meas tran eb28 when v(xdut.tap32)={vdd/2} rise=28
.meas tran ea29 when v(xdut.tap0)={vdd/2} rise=29
.meas tran eb29 when v(xdut.tap32)={vdd/2} rise=29
.meas tran ea30 when v(xdut.tap0)={vdd/2} rise=30
.meas tran eb30 when v(xdut.tap32)={vdd/2} rise=30
.meas tran ea31 when v(xdut.tap0)={vdd/2} rise=31
.meas tran eb31 when v(xdut.tap32)={vdd/2} rise=31
.meas tran ea32 when v(xdut.tap0)={vdd/2} rise=32
.meas tran eb32 when v(xdut.tap32)={vdd/2} rise=32
.meas tran ea33 when v(xdut.tap0)={vdd/2} rise=33
.meas tran eb33 when v(xdut.tap32)={vdd/2} rise=33
.meas tran ea34 when v(xdut.tap0)={vdd/2} rise=34
.meas tran eb34 when v(xdut.tap32)={vdd/2} rise=34
.meas tran ea35 when v(xdut.tap0)={vdd/2} rise=35
.meas tran eb35 when v(xdut.tap32)={vdd/2} rise=35
.meas tran ea36 when v(xdut.tap0)={vdd/2} rise=36
.meas tran eb36 when v(xdut.tap32)={vdd/2} rise=36
.meas tran ea37 when v(xdut.tap0)={vdd/2} rise=37
.meas tran eb37 when v(xdut.tap32)={vdd/2} rise=37
.meas tran ea38 when v(xdut.tap0)={vdd/2} rise=38
.meas tran eb38 when v(xdut.tap32)={vdd/2} rise=38
.meas tran ea39 when v(xdut.tap0)={vdd/2} rise=39
.meas tran eb39 when v(xdut.tap32)={vdd/2} rise=39
.meas tran ea40 when v(xdut.tap0)={vdd/2} rise=40
.meas tran eb40 when v(xdut.tap32)={vdd/2} rise=40
.meas tran ea41 when v(xdut.tap0)={vdd/2} rise=41
.meas tran eb41 when v(xdut.tap32)={vdd/2} rise=41
.meas tran ea42 when v(xdut.tap0)={vdd/2} rise=42
.meas tran eb42 when v(xdut.tap32)={vdd/2} rise=42
.meas tran ea43 when v(xdut.tap0)={vdd/2} rise=43
.meas tran eb43 when v(xdut.tap32)={vdd/2} rise=43
.meas tran ea44 when v(xdut.tap0)={vdd/2} rise=44
.meas tran eb44 when v(xdut.tap32)={vdd/2} rise=44
.meas tran ea45 when v(xdut.tap0)={vdd/2} rise=45
.meas tran eb45 when v(xdut.tap32)={vdd/2} rise=45
.meas tran ea46 when v(xdut.tap0)={vdd/2} rise=46
.meas tran eb46 when v(xdut.tap32)={vdd/2} rise=46
.meas tran ea47 when v(xdut.tap0)={vdd/2} rise=47
.meas tran eb47 when v(xdut.tap32)={vdd/2} rise=47
.meas tran ea48 when v(xdut.tap0)={vdd/2} rise=48
.meas tran eb48 when v(xdut.tap32)={vdd/2} rise=48
.meas tran ea49 when v(xdut.tap0)={vdd/2} rise=49
.meas tran eb49 when v(xdut.tap32)={vdd/2} rise=49
.meas tran ea50 when v(xdut.tap0)={vdd/2} rise=50
.meas tran eb50 when v(xdut.tap32)={vdd/2} rise=50
.meas tran ea51 when v(xdut.tap0)={vdd/2} rise=51
.meas tran eb51 when v(xdut.tap32)={vdd/2} rise=51
.meas tran ea52 when v(xdut.tap0)={vdd/2} rise=52
.meas tran eb52 when v(xdut.tap32)={vdd/2} rise=52
.meas tran ea53 when v(xdut.tap0)={vdd/2} rise=53
.meas tran eb53 when v(xdut.tap32)={vdd/2} rise=53
.meas tran ea54 when v(xdut.tap0)={vdd/2} rise=54
.meas tran eb54 when v(xdut.tap32)={vdd/2} rise=54
.meas tran ea55 when v(xdut.tap0)={vdd/2} rise=55
.meas tran eb55 when v(xdut.tap32)={vdd/2} rise=55
.meas tran ea56 when v(xdut.tap0)={vdd/2} rise=56
.meas tran eb56 when v(xdut.tap32)={vdd/2} rise=56
.meas tran ea57 when v(xdut.tap0)={vdd/2} rise=57
.meas tran eb57 when v(xdut.tap32)={vdd/2} rise=57
.meas tran ea58 when v(xdut.tap0)={vdd/2} rise=58
.meas tran eb58 when v(xdut.tap32)={vdd/2} rise=58
.meas tran ea59 when v(xdut.tap0)={vdd/2} rise=59
.meas tran eb59 when v(xdut.tap32)={vdd/2} rise=59
.meas tran ea60 when v(xdut.tap0)={vdd/2} rise=60
.meas tran eb60 when v(xdut.tap32)={vdd/2} rise=60
.meas tran ea61 when v(xdut.tap0)={vdd/2} rise=61
.meas tran eb61 when v(xdut.tap32)={vdd/2} rise=61
.meas tran ea62 when v(xdut.tap0)={vdd/2} rise=62
.meas tran eb62 when v(xdut.tap32)={vdd/2} rise=62
.meas tran ea63 when v(xdut.tap0)={vdd/2} rise=63
.meas tran eb63 when v(xdut.tap32)={vdd/2} rise=63
.meas tran ea64 when v(xdut.tap0)={vdd/2} rise=64
.meas tran eb64 when v(xdut.tap32)={vdd/2} rise=64
.meas tran ea65 when v(xdut.tap0)={vdd/2} rise=65
.meas tran eb65 when v(xdut.tap32)={vdd/2} rise=65
.meas tran ea66 when v(xdut.tap0)={vdd/2} rise=66
.meas tran eb66 when v(xdut.tap32)={vdd/2} rise=66
.meas tran ea67 when v(xdut.tap0)={vdd/2} rise=67
.meas tran eb67 when v(xdut.tap32)={vdd/2} rise=67
.meas tran ea68 when v(xdut.tap0)={vdd/2} rise=68
.meas tran eb68 when v(xdut.tap32)={vdd/2} rise=68
.meas tran ea69 when v(xdut.tap0)={vdd/2} rise=69
.meas tran eb69 when v(xdut.tap32)={vdd/2} rise=69
.meas tran ea70 when v(xdut.tap0)={vdd/2} rise=70
.meas tran eb70 when v(xdut.tap32)={vdd/2} rise=70
.meas tran ea71 when v(xdut.tap0)={vdd/2} rise=71
.meas tran eb71 when v(xdut.tap32)={vdd/2} rise=71
.meas tran ea72 when v(xdut.tap0)={vdd/2} rise=72
.meas tran eb72 when v(xdut.tap32)={vdd/2} rise=72
.meas tran ea73 when v(xdut.tap0)={vdd/2} rise=73
.meas tran eb73 when v(xdut.tap32)={vdd/2} rise=73
.meas tran ea74 when v(xdut.tap0)={vdd/2} rise=74
.meas tran eb74 when v(xdut.tap32)={vdd/2} rise=74
.meas tran ea75 when v(xdut.tap0)={vdd/2} rise=75
.meas tran eb75 when v(xdut.tap32)={vdd/2} rise=75
.meas tran ea76 when v(xdut.tap0)={vdd/2} rise=76
.meas tran eb76 when v(xdut.tap32)={vdd/2} rise=76
.meas tran ea77 when v(xdut.tap0)={vdd/2} rise=77
.meas tran eb77 when v(xdut.tap32)={vdd/2} rise=77
.meas tran ea78 when v(xdut.tap0)={vdd/2} rise=78
.meas tran eb78 when v(xdut.tap32)={vdd/2} rise=78
.meas tran ea79 when v(xdut.tap0)={vdd/2} rise=79
.meas tran eb79 when v(xdut.tap32)={vdd/2} rise=79
.meas tran ea80 when v(xdut.tap0)={vdd/2} rise=80
.meas tran eb80 when v(xdut.tap32)={vdd/2} rise=80
.meas tran ea81 when v(xdut.tap0)={vdd/2} rise=81
.meas tran eb81 when v(xdut.tap32)={vdd/2} rise=81
.meas tran ea82 when v(xdut.tap0)={vdd/2} rise=82
.meas tran eb82 when v(xdut.tap32)={vdd/2} rise=82
.meas tran ea83 when v(xdut.tap0)={vdd/2} rise=83
.meas tran eb83 when v(xdut.tap32)={vdd/2} rise=83

* 50 ps steps keep the 32-unit delay within 0.8 % of a 5 ps run, at a third of its CPU time.
* KLU takes about a quarter less time than the default solver on this deck, with the same steps.
.options klu
.tran 50p 988.53000n

.save v(vdd) v(ref) v(hit) v(vcn) v(vcp) i(vdd) v(codeword) v(ready) v(xdut.tap0) v(xdut.tap32) v(xdut.stop) v(xdut.xcore.t0) v(xdut.xcore.t16)
.end
