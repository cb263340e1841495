DLL trim chain: unit delay against vcn with vcp from the bias generator, one corner
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/bias_gen.spice
.option klu

.include $ROOT/benches/bias_bench.inc
.include $ROOT/benches/lock_point.inc

.control
* SWEEP
* vcn from 0.6 V to the supply in 25 mV steps, with vcp from the generator's operating point at each.
* One rising edge enters the chain, and each run stops once tap 32 is high. A point where tap 32 is
* still low at the end of the 40 ns window is printed as such and left out of the table, because the
* window is then only a lower bound on its delay.
set num_threads=1
alter @vtrim[pulse] = [ 0 $lock_top_v 1n 60p 60p 100n 200n ]
let sweep_high = 0.8*$lock_top_v
set sweep_high = "$&sweep_high"
set sweep_k = 0
set sweep_last = 0
while $sweep_last = 0
  let sweep_x = 0.6 + 0.025*$sweep_k
  if sweep_x > $lock_top_v - 0.001
    let sweep_x = $lock_top_v
    set sweep_last = 1
  end
  set sweep_x = "$&sweep_x"
  alter vcn dc = $sweep_x
  stop when v(trim_tap32) > $sweep_high
  tran 10p 40n 0 20p
  let sweep_vcp = v(vcp)[0]
  if vecmax(v(trim_tap32)) > $lock_half
    meas tran sweep_t0 when v(trim_tap0)=$lock_half rise=1
    meas tran sweep_t32 when v(trim_tap32)=$lock_half rise=1
    let sweep_unit = (sweep_t32 - sweep_t0)/32*1e12
    echo "point: vcn $sweep_x V, vcp $&sweep_vcp V, unit $&sweep_unit ps"
  else
    echo "point: vcn $sweep_x V, vcp $&sweep_vcp V, tap 32 still low at 40 ns"
  end
  delete all
  destroy all
  let sweep_next = $sweep_k + 1
  set sweep_k = "$&sweep_next"
end
rusage all
.endc
.end
