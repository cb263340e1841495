# Bias benches spent their time on operating points

ota, startup and noise include the shared lock search, which puts the 34-slice trim chain and 19 load units into each deck (about 7,200 equations). After the search every `op`, every `ac` and the first point of every transient went through dynamic gmin stepping, 190 to 760 Newton iterations each. The ota bench solved 29 to 39 of them a corner, noise 6 or 7 and startup 7 or 8.

Cause:
- With the chain parked, direct Newton failed from ngspice's own starting point. The taps, the generator's loop and the follower each needed a guess.
- With the HSPICE compatibility mode of the sign-off's ngspice settings (`ngbehavior=hsa`), ngspice solves every point of a `.dc` sweep as a new operating point, with no continuation from the point before. With guesses for the loop alone, the follower's 13 points still fell back to gmin stepping at typical and fast_hot.
- The lock search solved an operating point only to read vdd, and the lock point itself was solved up to three times.

Fix:
- `.nodeset` guesses. The 36 taps of the parked chain sit at 0 V in the shared lock search. The loop's five nodes take each corner's lock point, told apart by vdd, and so do the follower's two inner nodes in ota and the unit's switching point in noise.
- The lock search reads vdd from its source and leaves its last operating point as the current plot. ota and noise take their lock-point figures from it.

Every case, load, injection, sweep and analysis is kept. Operating points that fall back to gmin stepping are now 0 to 10 a corner in ota, none in noise and 2 to 4 in startup. The figures moved only within the solver's tolerance (pm_deg by at most 0.003 deg, settle_ns by 0.001 ns, jitter_ps not at all). The follower's input_error_mv moved from 5.32 to 5.21 mV at typical. It is the difference of two node voltages near 0.9 V, which ngspice converges only to reltol (about 0.9 mV). A copy of the typical deck without the trim chain, run at reltol 1e-6, gives 5.32 mV from either starting point.

ngspice time of each bench, with the decks that `signoff sim signoff/dll_tdc.toml BENCH --corner CORNER` (`signoff/bias_crossed.toml` for sf and fs) wrote before the change (commit da466ea) and after it. Each pair ran at once on one machine with `ngspice -b run.sp`, because the same deck took up to a third longer from one hour to the next.

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| ota | typical | 191 | 93 |
| ota | slow_cold | 266 | 125 |
| ota | fast_hot | 159 | 118 |
| ota | sf | 325 | 260 |
| ota | fs | 360 | 243 |
| startup | typical | 187 | 181 |
| startup | slow_cold | 198 | 184 |
| startup | fast_hot | 171 | 171 |
| noise | typical | 107 | 87 |
| noise | slow_cold | 195 | 141 |
| noise | fast_hot | 152 | 146 |

What is left:
- Operating points far from the guesses still take gmin stepping. These are the top of the ota sweep where vcp rests near vss (slow_cold and sf) and the four startup cases, which begin with ibias at 0. The four 350 ns transients take most of the startup bench.
- ngspice clears the matrix row of each nodeset by looking up every node of the circuit, on every iteration that holds the nodesets. With these few dozen guesses a DC iteration of the ota deck took about twice as long as without them, and more under the Sparse solver of noise. Gmin stepping from the guesses is therefore slower than it was without them, and the list is kept short.
- The lock search takes four and six transients at sf and fs, where the seed picked by the supply is the typical one.
