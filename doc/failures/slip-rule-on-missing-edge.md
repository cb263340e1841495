# One missing reference edge restarts the loop

`make run-gaps` on commit 0822af0 (doc/loop_runs.md) removed one reference edge from a locked loop, and at every locked corner ready fell 0.70 us into the run, right after the gap. The loop then went through the whole 16-period hold and acquisition again.

Cause: the slip rule restarts the loop when tap 23 reads low at a tap 0 edge once ready is high, which is meant to catch a chain delay past about 1.4 periods. With no edge in the chain for a period, every tap is low at the next tap 0 edge, and the rule cannot tell that from a slow chain.

Fix: none yet. Letting the rule wait for a second low reading of tap 23 would ride through one missing edge; the run also needs its events at least 60 periods apart and a figure script that pairs edges by time. The item is on the pending list.
