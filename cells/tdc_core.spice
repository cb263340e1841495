* 16-unit TDC line between two dummy slices, with the stop tree
.subckt tdc_core start stop vcn vcp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd vss

* SLICES
* the output dummy keeps the last tap's load equal to the others; its latch idles
xs0 start t0 stop q0 vcn vcp vdd vss tdc_slice
xs1 t0 t1 stop q1 vcn vcp vdd vss tdc_slice
xs2 t1 t2 stop q2 vcn vcp vdd vss tdc_slice
xs3 t2 t3 stop q3 vcn vcp vdd vss tdc_slice
xs4 t3 t4 stop q4 vcn vcp vdd vss tdc_slice
xs5 t4 t5 stop q5 vcn vcp vdd vss tdc_slice
xs6 t5 t6 stop q6 vcn vcp vdd vss tdc_slice
xs7 t6 t7 stop q7 vcn vcp vdd vss tdc_slice
xs8 t7 t8 stop q8 vcn vcp vdd vss tdc_slice
xs9 t8 t9 stop q9 vcn vcp vdd vss tdc_slice
xs10 t9 t10 stop q10 vcn vcp vdd vss tdc_slice
xs11 t10 t11 stop q11 vcn vcp vdd vss tdc_slice
xs12 t11 t12 stop q12 vcn vcp vdd vss tdc_slice
xs13 t12 t13 stop q13 vcn vcp vdd vss tdc_slice
xs14 t13 t14 stop q14 vcn vcp vdd vss tdc_slice
xs15 t14 t15 stop q15 vcn vcp vdd vss tdc_slice
xs16 t15 t16 stop q16 vcn vcp vdd vss tdc_slice
xs17 t16 t17 vss qdummy vcn vcp vdd vss tdc_slice

.ends
