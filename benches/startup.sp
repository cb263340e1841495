bias generator start-up from the ibias step, vcp from either rail, bare and with the maximum external load
.include $ROOT/cells/bias_gen.spice

* SUPPLY AND BIAS
* ibias steps from 0 to 10 uA in 1 ns at 5 ns, into the channel's ibias diode in the pump
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias pwl(0 0 5n 0 6n 10u)
Rib vdd ibias 10meg
xpump vss vdd vss vdd vpark ibias vdd vss charge_pump
vpark vpark 0 {0.5*vdd}

* CONTROL VOLTAGE
.param vcn_lock = {vdd < 1.71 ? 1.01 : (vdd > 1.89 ? 0.88 : 0.93)}
vcn vcns 0 {vcn_lock}

* GENERATORS
* four copies, each with the 53 idle units of the channel and 200 fF of vcp wiring:
* 1 and 2 start with vcp at vdd, 3 and 4 at vss, and 2 and 4 add 2 pF on vcp and 1 pF on vcn

Rcn1 vcns vcn1 10k
xbias1 vcn1 vcp1 ibias vdd vss bias_gen
Cw_vcp1 vcp1 vss 200f
xu1_0 vss u1_0 vcn1 vcp1 vdd vss delay_unit
xu1_1 vdd u1_1 vcn1 vcp1 vdd vss delay_unit
xu1_2 vss u1_2 vcn1 vcp1 vdd vss delay_unit
xu1_3 vdd u1_3 vcn1 vcp1 vdd vss delay_unit
xu1_4 vss u1_4 vcn1 vcp1 vdd vss delay_unit
xu1_5 vdd u1_5 vcn1 vcp1 vdd vss delay_unit
xu1_6 vss u1_6 vcn1 vcp1 vdd vss delay_unit
xu1_7 vdd u1_7 vcn1 vcp1 vdd vss delay_unit
xu1_8 vss u1_8 vcn1 vcp1 vdd vss delay_unit
xu1_9 vdd u1_9 vcn1 vcp1 vdd vss delay_unit
xu1_10 vss u1_10 vcn1 vcp1 vdd vss delay_unit
xu1_11 vdd u1_11 vcn1 vcp1 vdd vss delay_unit
xu1_12 vss u1_12 vcn1 vcp1 vdd vss delay_unit
xu1_13 vdd u1_13 vcn1 vcp1 vdd vss delay_unit
xu1_14 vss u1_14 vcn1 vcp1 vdd vss delay_unit
xu1_15 vdd u1_15 vcn1 vcp1 vdd vss delay_unit
xu1_16 vss u1_16 vcn1 vcp1 vdd vss delay_unit
xu1_17 vdd u1_17 vcn1 vcp1 vdd vss delay_unit
xu1_18 vss u1_18 vcn1 vcp1 vdd vss delay_unit
xu1_19 vdd u1_19 vcn1 vcp1 vdd vss delay_unit
xu1_20 vss u1_20 vcn1 vcp1 vdd vss delay_unit
xu1_21 vdd u1_21 vcn1 vcp1 vdd vss delay_unit
xu1_22 vss u1_22 vcn1 vcp1 vdd vss delay_unit
xu1_23 vdd u1_23 vcn1 vcp1 vdd vss delay_unit
xu1_24 vss u1_24 vcn1 vcp1 vdd vss delay_unit
xu1_25 vdd u1_25 vcn1 vcp1 vdd vss delay_unit
xu1_26 vss u1_26 vcn1 vcp1 vdd vss delay_unit
xu1_27 vdd u1_27 vcn1 vcp1 vdd vss delay_unit
xu1_28 vss u1_28 vcn1 vcp1 vdd vss delay_unit
xu1_29 vdd u1_29 vcn1 vcp1 vdd vss delay_unit
xu1_30 vss u1_30 vcn1 vcp1 vdd vss delay_unit
xu1_31 vdd u1_31 vcn1 vcp1 vdd vss delay_unit
xu1_32 vss u1_32 vcn1 vcp1 vdd vss delay_unit
xu1_33 vdd u1_33 vcn1 vcp1 vdd vss delay_unit
xu1_34 vss u1_34 vcn1 vcp1 vdd vss delay_unit
xu1_35 vdd u1_35 vcn1 vcp1 vdd vss delay_unit
xu1_36 vss u1_36 vcn1 vcp1 vdd vss delay_unit
xu1_37 vdd u1_37 vcn1 vcp1 vdd vss delay_unit
xu1_38 vss u1_38 vcn1 vcp1 vdd vss delay_unit
xu1_39 vdd u1_39 vcn1 vcp1 vdd vss delay_unit
xu1_40 vss u1_40 vcn1 vcp1 vdd vss delay_unit
xu1_41 vdd u1_41 vcn1 vcp1 vdd vss delay_unit
xu1_42 vss u1_42 vcn1 vcp1 vdd vss delay_unit
xu1_43 vdd u1_43 vcn1 vcp1 vdd vss delay_unit
xu1_44 vss u1_44 vcn1 vcp1 vdd vss delay_unit
xu1_45 vdd u1_45 vcn1 vcp1 vdd vss delay_unit
xu1_46 vss u1_46 vcn1 vcp1 vdd vss delay_unit
xu1_47 vdd u1_47 vcn1 vcp1 vdd vss delay_unit
xu1_48 vss u1_48 vcn1 vcp1 vdd vss delay_unit
xu1_49 vdd u1_49 vcn1 vcp1 vdd vss delay_unit
xu1_50 vss u1_50 vcn1 vcp1 vdd vss delay_unit
xu1_51 vdd u1_51 vcn1 vcp1 vdd vss delay_unit
xu1_52 vss u1_52 vcn1 vcp1 vdd vss delay_unit

Rcn2 vcns vcn2 10k
xbias2 vcn2 vcp2 ibias vdd vss bias_gen
Cw_vcp2 vcp2 vss 200f
Cext_vcp2 vcp2 vss 2p
Cext_vcn2 vcn2 vss 1p
xu2_0 vss u2_0 vcn2 vcp2 vdd vss delay_unit
xu2_1 vdd u2_1 vcn2 vcp2 vdd vss delay_unit
xu2_2 vss u2_2 vcn2 vcp2 vdd vss delay_unit
xu2_3 vdd u2_3 vcn2 vcp2 vdd vss delay_unit
xu2_4 vss u2_4 vcn2 vcp2 vdd vss delay_unit
xu2_5 vdd u2_5 vcn2 vcp2 vdd vss delay_unit
xu2_6 vss u2_6 vcn2 vcp2 vdd vss delay_unit
xu2_7 vdd u2_7 vcn2 vcp2 vdd vss delay_unit
xu2_8 vss u2_8 vcn2 vcp2 vdd vss delay_unit
xu2_9 vdd u2_9 vcn2 vcp2 vdd vss delay_unit
xu2_10 vss u2_10 vcn2 vcp2 vdd vss delay_unit
xu2_11 vdd u2_11 vcn2 vcp2 vdd vss delay_unit
xu2_12 vss u2_12 vcn2 vcp2 vdd vss delay_unit
xu2_13 vdd u2_13 vcn2 vcp2 vdd vss delay_unit
xu2_14 vss u2_14 vcn2 vcp2 vdd vss delay_unit
xu2_15 vdd u2_15 vcn2 vcp2 vdd vss delay_unit
xu2_16 vss u2_16 vcn2 vcp2 vdd vss delay_unit
xu2_17 vdd u2_17 vcn2 vcp2 vdd vss delay_unit
xu2_18 vss u2_18 vcn2 vcp2 vdd vss delay_unit
xu2_19 vdd u2_19 vcn2 vcp2 vdd vss delay_unit
xu2_20 vss u2_20 vcn2 vcp2 vdd vss delay_unit
xu2_21 vdd u2_21 vcn2 vcp2 vdd vss delay_unit
xu2_22 vss u2_22 vcn2 vcp2 vdd vss delay_unit
xu2_23 vdd u2_23 vcn2 vcp2 vdd vss delay_unit
xu2_24 vss u2_24 vcn2 vcp2 vdd vss delay_unit
xu2_25 vdd u2_25 vcn2 vcp2 vdd vss delay_unit
xu2_26 vss u2_26 vcn2 vcp2 vdd vss delay_unit
xu2_27 vdd u2_27 vcn2 vcp2 vdd vss delay_unit
xu2_28 vss u2_28 vcn2 vcp2 vdd vss delay_unit
xu2_29 vdd u2_29 vcn2 vcp2 vdd vss delay_unit
xu2_30 vss u2_30 vcn2 vcp2 vdd vss delay_unit
xu2_31 vdd u2_31 vcn2 vcp2 vdd vss delay_unit
xu2_32 vss u2_32 vcn2 vcp2 vdd vss delay_unit
xu2_33 vdd u2_33 vcn2 vcp2 vdd vss delay_unit
xu2_34 vss u2_34 vcn2 vcp2 vdd vss delay_unit
xu2_35 vdd u2_35 vcn2 vcp2 vdd vss delay_unit
xu2_36 vss u2_36 vcn2 vcp2 vdd vss delay_unit
xu2_37 vdd u2_37 vcn2 vcp2 vdd vss delay_unit
xu2_38 vss u2_38 vcn2 vcp2 vdd vss delay_unit
xu2_39 vdd u2_39 vcn2 vcp2 vdd vss delay_unit
xu2_40 vss u2_40 vcn2 vcp2 vdd vss delay_unit
xu2_41 vdd u2_41 vcn2 vcp2 vdd vss delay_unit
xu2_42 vss u2_42 vcn2 vcp2 vdd vss delay_unit
xu2_43 vdd u2_43 vcn2 vcp2 vdd vss delay_unit
xu2_44 vss u2_44 vcn2 vcp2 vdd vss delay_unit
xu2_45 vdd u2_45 vcn2 vcp2 vdd vss delay_unit
xu2_46 vss u2_46 vcn2 vcp2 vdd vss delay_unit
xu2_47 vdd u2_47 vcn2 vcp2 vdd vss delay_unit
xu2_48 vss u2_48 vcn2 vcp2 vdd vss delay_unit
xu2_49 vdd u2_49 vcn2 vcp2 vdd vss delay_unit
xu2_50 vss u2_50 vcn2 vcp2 vdd vss delay_unit
xu2_51 vdd u2_51 vcn2 vcp2 vdd vss delay_unit
xu2_52 vss u2_52 vcn2 vcp2 vdd vss delay_unit

Rcn3 vcns vcn3 10k
xbias3 vcn3 vcp3 ibias vdd vss bias_gen
Cw_vcp3 vcp3 vss 200f
xu3_0 vss u3_0 vcn3 vcp3 vdd vss delay_unit
xu3_1 vdd u3_1 vcn3 vcp3 vdd vss delay_unit
xu3_2 vss u3_2 vcn3 vcp3 vdd vss delay_unit
xu3_3 vdd u3_3 vcn3 vcp3 vdd vss delay_unit
xu3_4 vss u3_4 vcn3 vcp3 vdd vss delay_unit
xu3_5 vdd u3_5 vcn3 vcp3 vdd vss delay_unit
xu3_6 vss u3_6 vcn3 vcp3 vdd vss delay_unit
xu3_7 vdd u3_7 vcn3 vcp3 vdd vss delay_unit
xu3_8 vss u3_8 vcn3 vcp3 vdd vss delay_unit
xu3_9 vdd u3_9 vcn3 vcp3 vdd vss delay_unit
xu3_10 vss u3_10 vcn3 vcp3 vdd vss delay_unit
xu3_11 vdd u3_11 vcn3 vcp3 vdd vss delay_unit
xu3_12 vss u3_12 vcn3 vcp3 vdd vss delay_unit
xu3_13 vdd u3_13 vcn3 vcp3 vdd vss delay_unit
xu3_14 vss u3_14 vcn3 vcp3 vdd vss delay_unit
xu3_15 vdd u3_15 vcn3 vcp3 vdd vss delay_unit
xu3_16 vss u3_16 vcn3 vcp3 vdd vss delay_unit
xu3_17 vdd u3_17 vcn3 vcp3 vdd vss delay_unit
xu3_18 vss u3_18 vcn3 vcp3 vdd vss delay_unit
xu3_19 vdd u3_19 vcn3 vcp3 vdd vss delay_unit
xu3_20 vss u3_20 vcn3 vcp3 vdd vss delay_unit
xu3_21 vdd u3_21 vcn3 vcp3 vdd vss delay_unit
xu3_22 vss u3_22 vcn3 vcp3 vdd vss delay_unit
xu3_23 vdd u3_23 vcn3 vcp3 vdd vss delay_unit
xu3_24 vss u3_24 vcn3 vcp3 vdd vss delay_unit
xu3_25 vdd u3_25 vcn3 vcp3 vdd vss delay_unit
xu3_26 vss u3_26 vcn3 vcp3 vdd vss delay_unit
xu3_27 vdd u3_27 vcn3 vcp3 vdd vss delay_unit
xu3_28 vss u3_28 vcn3 vcp3 vdd vss delay_unit
xu3_29 vdd u3_29 vcn3 vcp3 vdd vss delay_unit
xu3_30 vss u3_30 vcn3 vcp3 vdd vss delay_unit
xu3_31 vdd u3_31 vcn3 vcp3 vdd vss delay_unit
xu3_32 vss u3_32 vcn3 vcp3 vdd vss delay_unit
xu3_33 vdd u3_33 vcn3 vcp3 vdd vss delay_unit
xu3_34 vss u3_34 vcn3 vcp3 vdd vss delay_unit
xu3_35 vdd u3_35 vcn3 vcp3 vdd vss delay_unit
xu3_36 vss u3_36 vcn3 vcp3 vdd vss delay_unit
xu3_37 vdd u3_37 vcn3 vcp3 vdd vss delay_unit
xu3_38 vss u3_38 vcn3 vcp3 vdd vss delay_unit
xu3_39 vdd u3_39 vcn3 vcp3 vdd vss delay_unit
xu3_40 vss u3_40 vcn3 vcp3 vdd vss delay_unit
xu3_41 vdd u3_41 vcn3 vcp3 vdd vss delay_unit
xu3_42 vss u3_42 vcn3 vcp3 vdd vss delay_unit
xu3_43 vdd u3_43 vcn3 vcp3 vdd vss delay_unit
xu3_44 vss u3_44 vcn3 vcp3 vdd vss delay_unit
xu3_45 vdd u3_45 vcn3 vcp3 vdd vss delay_unit
xu3_46 vss u3_46 vcn3 vcp3 vdd vss delay_unit
xu3_47 vdd u3_47 vcn3 vcp3 vdd vss delay_unit
xu3_48 vss u3_48 vcn3 vcp3 vdd vss delay_unit
xu3_49 vdd u3_49 vcn3 vcp3 vdd vss delay_unit
xu3_50 vss u3_50 vcn3 vcp3 vdd vss delay_unit
xu3_51 vdd u3_51 vcn3 vcp3 vdd vss delay_unit
xu3_52 vss u3_52 vcn3 vcp3 vdd vss delay_unit

Rcn4 vcns vcn4 10k
xbias4 vcn4 vcp4 ibias vdd vss bias_gen
Cw_vcp4 vcp4 vss 200f
Cext_vcp4 vcp4 vss 2p
Cext_vcn4 vcn4 vss 1p
xu4_0 vss u4_0 vcn4 vcp4 vdd vss delay_unit
xu4_1 vdd u4_1 vcn4 vcp4 vdd vss delay_unit
xu4_2 vss u4_2 vcn4 vcp4 vdd vss delay_unit
xu4_3 vdd u4_3 vcn4 vcp4 vdd vss delay_unit
xu4_4 vss u4_4 vcn4 vcp4 vdd vss delay_unit
xu4_5 vdd u4_5 vcn4 vcp4 vdd vss delay_unit
xu4_6 vss u4_6 vcn4 vcp4 vdd vss delay_unit
xu4_7 vdd u4_7 vcn4 vcp4 vdd vss delay_unit
xu4_8 vss u4_8 vcn4 vcp4 vdd vss delay_unit
xu4_9 vdd u4_9 vcn4 vcp4 vdd vss delay_unit
xu4_10 vss u4_10 vcn4 vcp4 vdd vss delay_unit
xu4_11 vdd u4_11 vcn4 vcp4 vdd vss delay_unit
xu4_12 vss u4_12 vcn4 vcp4 vdd vss delay_unit
xu4_13 vdd u4_13 vcn4 vcp4 vdd vss delay_unit
xu4_14 vss u4_14 vcn4 vcp4 vdd vss delay_unit
xu4_15 vdd u4_15 vcn4 vcp4 vdd vss delay_unit
xu4_16 vss u4_16 vcn4 vcp4 vdd vss delay_unit
xu4_17 vdd u4_17 vcn4 vcp4 vdd vss delay_unit
xu4_18 vss u4_18 vcn4 vcp4 vdd vss delay_unit
xu4_19 vdd u4_19 vcn4 vcp4 vdd vss delay_unit
xu4_20 vss u4_20 vcn4 vcp4 vdd vss delay_unit
xu4_21 vdd u4_21 vcn4 vcp4 vdd vss delay_unit
xu4_22 vss u4_22 vcn4 vcp4 vdd vss delay_unit
xu4_23 vdd u4_23 vcn4 vcp4 vdd vss delay_unit
xu4_24 vss u4_24 vcn4 vcp4 vdd vss delay_unit
xu4_25 vdd u4_25 vcn4 vcp4 vdd vss delay_unit
xu4_26 vss u4_26 vcn4 vcp4 vdd vss delay_unit
xu4_27 vdd u4_27 vcn4 vcp4 vdd vss delay_unit
xu4_28 vss u4_28 vcn4 vcp4 vdd vss delay_unit
xu4_29 vdd u4_29 vcn4 vcp4 vdd vss delay_unit
xu4_30 vss u4_30 vcn4 vcp4 vdd vss delay_unit
xu4_31 vdd u4_31 vcn4 vcp4 vdd vss delay_unit
xu4_32 vss u4_32 vcn4 vcp4 vdd vss delay_unit
xu4_33 vdd u4_33 vcn4 vcp4 vdd vss delay_unit
xu4_34 vss u4_34 vcn4 vcp4 vdd vss delay_unit
xu4_35 vdd u4_35 vcn4 vcp4 vdd vss delay_unit
xu4_36 vss u4_36 vcn4 vcp4 vdd vss delay_unit
xu4_37 vdd u4_37 vcn4 vcp4 vdd vss delay_unit
xu4_38 vss u4_38 vcn4 vcp4 vdd vss delay_unit
xu4_39 vdd u4_39 vcn4 vcp4 vdd vss delay_unit
xu4_40 vss u4_40 vcn4 vcp4 vdd vss delay_unit
xu4_41 vdd u4_41 vcn4 vcp4 vdd vss delay_unit
xu4_42 vss u4_42 vcn4 vcp4 vdd vss delay_unit
xu4_43 vdd u4_43 vcn4 vcp4 vdd vss delay_unit
xu4_44 vss u4_44 vcn4 vcp4 vdd vss delay_unit
xu4_45 vdd u4_45 vcn4 vcp4 vdd vss delay_unit
xu4_46 vss u4_46 vcn4 vcp4 vdd vss delay_unit
xu4_47 vdd u4_47 vcn4 vcp4 vdd vss delay_unit
xu4_48 vss u4_48 vcn4 vcp4 vdd vss delay_unit
xu4_49 vdd u4_49 vcn4 vcp4 vdd vss delay_unit
xu4_50 vss u4_50 vcn4 vcp4 vdd vss delay_unit
xu4_51 vdd u4_51 vcn4 vcp4 vdd vss delay_unit
xu4_52 vss u4_52 vcn4 vcp4 vdd vss delay_unit

.ic v(vcp1)={vdd} v(vcp2)={vdd} v(vcp3)=0 v(vcp4)=0

.control
set num_threads=1
save v(vcp1) v(vcp2) v(vcp3) v(vcp4)
tran 0.5n 500n

* SETTLING
* time from the ibias step until vcp stays within 5 mV of its value at the end of the run;
* a generator still moving by 1 mV over the last 100 ns prints "unsettled", which fails the row
let tstep = 5n
foreach g 1 2 3 4
  let vend = v(vcp$g)[length(v(vcp$g)) - 1]
  meas tran vlate find v(vcp$g) at=400n
  let drift = abs(vlate - vend)
  echo "generator $g, vcp ends at $&vend V"
  if drift > 1e-3
    echo "settle_ns = unsettled"
  else
    let err = abs(v(vcp$g) - vend)
    meas tran tlast when err=5m fall=last
    let settle = (tlast - tstep)*1e9
    echo "settle_ns = $&settle"
  end
end
.endc
.end
