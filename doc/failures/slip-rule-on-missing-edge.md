# One missing reference edge restarts the loop

`make run-gaps` on commit 0822af0 (doc/loop_runs.md) removed one reference edge from a locked loop, and at every locked corner ready fell 0.70 us into the run, right after the gap. The loop then went through the whole 16-period hold and acquisition again.

Cause: the slip rule restarts the loop when tap 23 reads low at a tap 0 edge once ready is high, which is meant to catch a chain delay past about 1.4 periods. With no edge in the chain for a period, every tap is low at the next tap 0 edge, and the rule cannot tell that from a slow chain.

Fix of the run: each event now comes 70 reference periods after the end of the one before it (the first one 70 periods after enable). The four events are split over two decks that run at once, `runs/top_gap_edges.sp` (one and two missing edges, 2.16 us) and `runs/top_gap_long.sp` (three missing edges and the 250 ns gap, 2.41 us), where one deck of all four took 3.84 us. Each relock then has 54 periods from the end of its hold, where the slowest lock from enable (slow_cold) took about 40. The deck measures every rise and fall of run and ready, and `benches/gap_figures.py` pairs tap 0 and tap 32 edges in order inside each run of the chain, from one rise of run to the next, so an edge cut at a restart no longer shifts the pairs after it. `tests/test_gap_figures.py` covers a restart with a cut edge, a missing edge that stretches the chain past the next tap 0 edge, and the relock after the 250 ns gap.

Fix of the circuit: the slip rule now waits for two low readings of tap 23 in a row. The last reading and the slip are flops on the falling edge of ref, so the decision is taken half a period after the second reading, and no race between the two readings can reach the counter's clear. A chain past 1.4 periods reads low at every edge and is still caught, one period later than before. In a scratch run that was not committed (the gap deck's generator with the events 20 periods apart, and loop_ctrl with the new slip rule but still the earlier run decode of doc/failures/run-dip-at-count-32.md, at 0.6 us into the run) one missing edge at typical and fast_hot stretched the chain to 11.8 and 12.0 ns, 1.18 and 1.20 periods, and the loop rode through it without a restart. Two missing edges stretched it to 14.8 and 15.3 ns, the rule read tap 23 low twice and restarted the loop, as it should for a delay near 1.5 periods.

`make run-gaps` on commit 2a029a7 (doc/loop_runs.md) then rode through one missing edge at every locked corner (peak 1.13 to 1.20 periods, no restart), and every later event ended locked at one period.
