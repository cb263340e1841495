jitter estimate of the delay unit at its switching point, at the end of the range
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/bias_gen.spice
* The operating points run on KLU, and the noise analysis on the sparse solver
.options klu

.include $ROOT/benches/bias_bench.inc
.include $ROOT/benches/lock_point.inc
.include $ROOT/benches/unit_noise.inc
.end
