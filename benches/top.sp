dll_tdc channel from enable: lock, test hits, power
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

* SCHEDULE
* ref rises at tref0 + k*10n; test periods start at ktest
.param tref0 = 2.53n
.param ktest = 100
.param ten = 20n
.param ttest = {tref0 + ktest*10n}
.param tb0 = {ttest - 156.25p}
.param tb5 = {ttest + 10n - 1718.75p}
.param tb10 = {ttest + 20n - 3281.25p}
.param tb15 = {ttest + 30n - 4843.75p}
.param tedge = {ttest + 40n}
.param tover = {ttest + 50n - 7n}
.param tpower = {ttest + 70n}
.param tpowhit = {ttest + 120n - 2343.75p}
.param tstop = {ttest + 172n}

* STIMULI
* 100 ohm sources with 60 ps edges stand in for the pad drivers
vref refs 0 pulse(0 {vdd} 2.5n 60p 60p 4.94n 10n)
Rref refs ref 100
ven ens 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
Ren ens en 1k
vhit hits 0 pwl(0 0
+ {tb0-30p} 0 {tb0+30p} {vdd} {tb0+2n} {vdd} {tb0+2.06n} 0
+ {tb5-30p} 0 {tb5+30p} {vdd} {tb5+2n} {vdd} {tb5+2.06n} 0
+ {tb10-30p} 0 {tb10+30p} {vdd} {tb10+2n} {vdd} {tb10+2.06n} 0
+ {tb15-30p} 0 {tb15+30p} {vdd} {tb15+2n} {vdd} {tb15+2.06n} 0
+ {tedge-30p} 0 {tedge+30p} {vdd} {tedge+2n} {vdd} {tedge+2.06n} 0
+ {tover-30p} 0 {tover+30p} {vdd} {tover+2n} {vdd} {tover+2.06n} 0
+ {tpowhit-30p} 0 {tpowhit+30p} {vdd} {tpowhit+2n} {vdd} {tpowhit+2.06n} 0)
Rhit hits hit 100

* CHANNEL
xdut ref en hit ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 valid vcn vcp vdd vss dll_tdc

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

* CODE WORD
* observer only: bit k is latch k read at half the reference level
Bcode codeword 0 V = 1*u(v(q0)-{vdd/2}) + 2*u(v(q1)-{vdd/2}) + 4*u(v(q2)-{vdd/2}) + 8*u(v(q3)-{vdd/2}) + 16*u(v(q4)-{vdd/2}) + 32*u(v(q5)-{vdd/2}) + 64*u(v(q6)-{vdd/2}) + 128*u(v(q7)-{vdd/2}) + 256*u(v(q8)-{vdd/2}) + 512*u(v(q9)-{vdd/2}) + 1024*u(v(q10)-{vdd/2}) + 2048*u(v(q11)-{vdd/2}) + 4096*u(v(q12)-{vdd/2}) + 8192*u(v(q13)-{vdd/2}) + 16384*u(v(q14)-{vdd/2}) + 32768*u(v(q15)-{vdd/2}) + 65536*u(v(q16)-{vdd/2})

* MEASURES
.meas tran sched_ten param='ten'
.meas tran sched_ttest param='ttest'
.meas tran sched_tpower param='tpower'
.param ts_b0 = {ttest}
.meas tran th_b0 when v(hit)={vdd/2} rise=1 td={tb0-1n}
.meas tran tr_b0 when v(ref)={vdd/2} rise=1 td={ts_b0-1n}
.meas tran ts_b0 when v(xdut.stop)={vdd/2} rise=1 td={ts_b0-0.5n}
.meas tran t0_b0 when v(xdut.xcore.t0)={vdd/2} rise=1 td={tb0}
.meas tran code_b0 find v(codeword) at={ts_b0+5n}
.param ts_b5 = {ttest+10n}
.meas tran th_b5 when v(hit)={vdd/2} rise=1 td={tb5-1n}
.meas tran tr_b5 when v(ref)={vdd/2} rise=1 td={ts_b5-1n}
.meas tran ts_b5 when v(xdut.stop)={vdd/2} rise=1 td={ts_b5-0.5n}
.meas tran t0_b5 when v(xdut.xcore.t0)={vdd/2} rise=1 td={tb5}
.meas tran code_b5 find v(codeword) at={ts_b5+5n}
.param ts_b10 = {ttest+20n}
.meas tran th_b10 when v(hit)={vdd/2} rise=1 td={tb10-1n}
.meas tran tr_b10 when v(ref)={vdd/2} rise=1 td={ts_b10-1n}
.meas tran ts_b10 when v(xdut.stop)={vdd/2} rise=1 td={ts_b10-0.5n}
.meas tran t0_b10 when v(xdut.xcore.t0)={vdd/2} rise=1 td={tb10}
.meas tran code_b10 find v(codeword) at={ts_b10+5n}
.param ts_b15 = {ttest+30n}
.meas tran th_b15 when v(hit)={vdd/2} rise=1 td={tb15-1n}
.meas tran tr_b15 when v(ref)={vdd/2} rise=1 td={ts_b15-1n}
.meas tran ts_b15 when v(xdut.stop)={vdd/2} rise=1 td={ts_b15-0.5n}
.meas tran t0_b15 when v(xdut.xcore.t0)={vdd/2} rise=1 td={tb15}
.meas tran t16_b15 when v(xdut.xcore.t16)={vdd/2} rise=1 td={tb15}
.meas tran code_b15 find v(codeword) at={ts_b15+5n}
.param ts_edge = {ttest+40n}
.meas tran th_edge when v(hit)={vdd/2} rise=1 td={tedge-1n}
.meas tran tr_edge when v(ref)={vdd/2} rise=1 td={ts_edge-1n}
.meas tran ts_edge when v(xdut.stop)={vdd/2} rise=1 td={ts_edge-0.5n}
.meas tran code_edge find v(codeword) at={ts_edge+5n}
.param ts_over = {ttest+50n}
.meas tran th_over when v(hit)={vdd/2} rise=1 td={tover-1n}
.meas tran tr_over when v(ref)={vdd/2} rise=1 td={ts_over-1n}
.meas tran ts_over when v(xdut.stop)={vdd/2} rise=1 td={ts_over-0.5n}
.meas tran t0_over when v(xdut.xcore.t0)={vdd/2} rise=1 td={tover}
.meas tran code_over find v(codeword) at={ts_over+5n}
.param ts_none = {ttest+60n}
.meas tran tr_none when v(ref)={vdd/2} rise=1 td={ts_none-1n}
.meas tran ts_none when v(xdut.stop)={vdd/2} rise=1 td={ts_none-0.5n}
.meas tran code_none find v(codeword) at={ts_none+5n}
.param ts_power = {ttest+120n}
.meas tran th_power when v(hit)={vdd/2} rise=1 td={tpowhit-1n}
.meas tran tr_power when v(ref)={vdd/2} rise=1 td={ts_power-1n}
.meas tran ts_power when v(xdut.stop)={vdd/2} rise=1 td={ts_power-0.5n}
.meas tran t0_power when v(xdut.xcore.t0)={vdd/2} rise=1 td={tpowhit}
.meas tran code_power find v(codeword) at={ts_power+5n}
.meas tran vcn_max max v(vcn) from={tpower} to={tpower+100n}
.meas tran vcn_min min v(vcn) from={tpower} to={tpower+100n}
.meas tran vcp_max max v(vcp) from={tpower} to={tpower+100n}
.meas tran vcp_min min v(vcp) from={tpower} to={tpower+100n}
.meas tran vcn_mean avg v(vcn) from={tpower} to={tpower+100n}
.meas tran vcp_mean avg v(vcp) from={tpower} to={tpower+100n}
.meas tran ivdd_power avg i(vdd) from={tpower} to={tpower+100n}
.meas tran ivdd_idle avg i(vdd) from=2n to={ten}
.meas tran vdd_level find v(vdd) at=1n

.tran 20p {tstop}

.control
save v(vdd) v(ref) v(hit) v(vcn) v(vcp) i(vdd) v(codeword) v(xdut.tap0) v(xdut.tap32) v(xdut.stop) v(xdut.xcore.t0) v(xdut.xcore.t16)
run

* PFD INPUT EDGES
* tap 32 edge k left tap 0 as edge k; the loop's count stays inside the run so no measure fails
let vh = 0.5*v(vdd)[0]
let tend = time[length(time)-1]
let nedge = floor((tend - 60e-9)/10e-9)
let k = 1
while k <= nedge
  meas tran ea when v(xdut.tap0)=$&vh rise=$&k
  meas tran eb when v(xdut.tap32)=$&vh rise=$&k
  echo edge $&k $&ea $&eb
  let k = k + 1
end
.endc
.end
