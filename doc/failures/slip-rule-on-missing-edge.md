# One missing reference edge restarts the loop

`make run-gaps` on commit 0822af0 (doc/loop_runs.md) removed one reference edge from a locked loop, and at every locked corner ready fell 0.70 us into the run, right after the gap. The loop then went through the whole 16-period hold and acquisition again.

Cause: the slip rule restarts the loop when tap 23 reads low at a tap 0 edge once ready is high, which is meant to catch a chain delay past about 1.4 periods. With no edge in the chain for a period, every tap is low at the next tap 0 edge, and the rule cannot tell that from a slow chain.

Fix of the run: each event of `runs/top_gap.sp` now comes 70 reference periods after the end of the one before it (the first one 70 periods after enable), and the run is 3.84 us long. Each relock then has 54 periods from the end of its hold, where the slowest lock from enable (slow_cold) took about 40. The deck measures every rise and fall of run and ready, and `benches/gap_figures.py` pairs tap 0 and tap 32 edges in order inside each run of the chain, from one rise of run to the next, so an edge cut at a restart no longer shifts the pairs after it. `tests/test_gap_figures.py` covers a restart with a cut edge, a missing edge that stretches the chain past the next tap 0 edge, and the relock after the 250 ns gap. The run has not been repeated at every corner with the new deck.

The slip rule itself is unchanged. One missing edge still restarts the loop, and the restart cuts short the edge that follows the gap, so the peak delay after a missing edge is measured only where that edge still reaches tap 32. Letting the rule wait for a second low reading of tap 23 would ride through one missing edge, and the item stays on the pending list.
