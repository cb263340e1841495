dll_tdc channel from enable: lock transient of vcn, vcp and ready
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
vref refs 0 pulse(0 {vdd} 2.50000n 60p 60p 4.94000n 10n)
Rref refs ref 100
ven ens 0 pwl(0.00000n 0 30.00000n 0 30.06000n {vdd})
Ren ens en 1k
vhit hits 0 0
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

.options klu
.save v(vcn) v(vcp) v(en) v(ready)

.control
* 50 ps steps as in the top deck, with the waveforms written every 2 ns
tran 2.00000n 700.00000n 0 50p

* FIGURES
let wave_half = 0.5*@vdd[dc]
set wave_half = "$&wave_half"
meas tran en_at when v(en)=$wave_half rise=1
meas tran ready_at when v(ready)=$wave_half rise=1
* means over the last whole reference period
meas tran vcn_end avg v(vcn) from=689.00000n to=699.00000n
meas tran vcp_end avg v(vcp) from=689.00000n to=699.00000n

* WAVEFORMS
linearize v(vcn) v(vcp) v(en) v(ready)
set wr_singlescale
set wr_vecnames
wrdata lock_wave.txt v(vcn) v(vcp) v(en) v(ready)
rusage all
.endc
.end
