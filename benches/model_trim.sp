DLL trim chain: lock control and the unit delay table around it, one corner and sample
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/bias_gen.spice
.option klu

.include $ROOT/benches/bias_bench.inc
.include $ROOT/benches/lock_point.inc

.control
* TABLE
* The lock search's points are the table, each 32-unit delay over 32. Where its first point was
* already the lock point, one more is taken 25 mV faster. The run stops once tap 32 is high.
set num_threads=1
if $lock_step = 0
  alter @vtrim[pulse] = [ 0 $lock_top_v 1n 60p 60p 20n 40n ]
  let table_x = $vcn_lock + 0.025
  set table_x = "$&table_x"
  alter vcn dc = $table_x
  let table_high = 0.8*$lock_top_v
  stop when v(trim_tap32) > $&table_high
  tran 10p 13n 0 20p
  let table_t0 = -1
  let table_t32 = -1
  meas tran table_t0 when v(trim_tap0)=$lock_half rise=1
  meas tran table_t32 when v(trim_tap32)=$lock_half rise=1
  if table_t32 < 0
    echo "table: tap 32 did not switch at vcn $table_x V"
    quit 1
  end
  let table_ns = (table_t32 - table_t0)*1e9
  echo "table: vcn $table_x V, 32 units $&table_ns ns"
end
rusage all
.endc
.end
