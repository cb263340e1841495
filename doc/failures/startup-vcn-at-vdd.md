# Start-up with vcn at vdd misses 200 ns

The startup bench holds vcn at the corner's lock point while vcp starts from a rail. Before en, the loop capacitor holds vcn at vdd instead, and the bias generator starts there.

Run: a scratch copy of the typical startup deck of the sign-off run of commit daa95a7 (`build/signoff/dll_tdc/spec/startup/typical/run.sp` of `bash .ci/run` on a fresh clone), with `alter vcn dc = $vcn_lock` before the cases replaced by `alter vcn dc = 1.8`, the bare cases from vdd and from vss only, run to 1500 ns, vcp read at fixed times (`ngspice -b`, 216 s of CPU). vcp ends at 0.293 V. From vdd it is 0.566 V at 100 ns, 0.376 V at 200 ns and 0.318 V at 350 ns; from vss 0.146, 0.229 and 0.271 V. It comes within 5 mV of its final value at 561 ns from vdd and 556 ns from vss, against the 200 ns limit. The committed bench, run on the same scratch deck for its 350 ns with vcn at vdd, prints `settle_ns = unsettled` for all four cases. The cases with 2 pF on vcp and the other corners were not run.

Cause, by the ota bench of the same sign-off run: at typical the bias loop's crossover falls from 11.1 MHz at the lock point to 1.14 MHz at vcn = 1.8 V (91 degrees, bare), where vcp is 0.293 V. A loop of about one pole there settles with a time constant near 140 ns, and 5 mV out of a 0.3 to 1.5 V step takes four to five of them, which the run's 556 to 561 ns match.

Fix: not made. It needs more loop gain with vcn near vdd, or a hold of vcn before en at a point where the loop is fast. The recorded power-up run (`make run-powerup` on commit 71faa39, doc/loop_runs.md), which starts with en high, vcn at 0 V and vcp at vdd, locked at the three first corners 0.41 to 0.81 us after power-up; its chain delay at the first edge was within 20 ps of the run from enable. How far vcp was from its final value when run rose was not read there. The item is listed in signoff/pending as startup_vcn_at_vdd.
