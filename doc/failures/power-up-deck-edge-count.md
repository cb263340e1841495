# Power-up deck stopped measuring before the phase window

`make run-powerup CORNERS=typical,fast_hot` on commit 761ac34 locked at both corners with every test hit right, but `benches/top_figures.py` refused both runs with fewer than nine comparisons in the phase window (doc/loop_runs.md).

Cause: `benches/top_deck.py` counts the tap 0 and tap 32 edge measures from the latest edge at which the power-on reset can release run, 25 periods after the earliest. At typical and fast_hot run rose earlier, so the 55 measured edges ended at 0.83 us and 0.78 us, inside or before the window (0.80 to 0.90 us).

Fix: the generator now counts the edges from the earliest release (16 edges after power-up) to the stop edge of the last test hit, 83 edges, so the measures cover the phase window wherever run rises in the first 250 ns. A later release leaves the last measures of both taps empty. The tap 32 edge of the last tap 0 edge comes after the end of the run, so `benches/top_figures.py` accepts tap 0 measures that run one past the last tap 32 measure. That edge adds one comparison and changes nothing else, and the top bench, whose two counts are equal, gives the same figures as before. `tests/test_top_figures.py` checks releases at 16, 28 and 41 edges against the committed deck, and keeps trimmed logs of the two refused runs, which are still refused. `make run-powerup` on commit 07ad77b ran with the new deck, and the script gave the figures of all three corners (doc/loop_runs.md).
