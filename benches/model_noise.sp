jitter estimate of the delay unit at its switching point, at the DLL chain's trim control
.include $ROOT/cells/bias_gen.spice
* The operating points run on KLU, and the noise analysis on the sparse solver
.options klu

.include $ROOT/benches/bias_bench.inc

.control
set num_threads=1
let noise_vcn = trim_vcn
alter vcn dc = $&noise_vcn
op
.endc

.include $ROOT/benches/unit_noise.inc
.end
