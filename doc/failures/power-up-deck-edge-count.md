# Power-up deck stopped measuring before the phase window

`make run-powerup CORNERS=typical,fast_hot` on commit 761ac34 locked at both corners with every test hit right, but `benches/top_figures.py` refused both runs with fewer than nine comparisons in the phase window (doc/loop_runs.md).

Cause: `benches/top_deck.py` counts the tap 0 and tap 32 edge measures from the latest edge at which the power-on reset can release run, 25 periods after the earliest. At typical and fast_hot run rose earlier, so the 55 measured edges ended at 0.83 us and 0.78 us, inside or before the window (0.80 to 0.90 us).

Fix: none yet. The generator must count from the earliest release, and the figure script must accept tap 0 measures that run one past the last tap 32 measure at the end of the run.
