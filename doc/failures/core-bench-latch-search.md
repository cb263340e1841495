# Core bench latch search read the wrong held value

The first latch search in the core bench clocked the latch row with 0.3 ns low phases between a set period and a test. The row's stop comes through a copy of the last two clock-tree stages, whose first inverter has a 0.42 um pull-up, so in 0.3 ns the stop fell only to 0.6 to 0.9 V. The sense amplifier was never precharged, the set period did not change the held value, and the held-0 test read 0 at every offset down to -65 ps.

Fix: every low phase of the row clock is at least 0.7 ns, and the tap is low for about 1 ns before the second test.

## Faults found once the clock was fixed

- A latch deciding close to its boundary kicks its own tap by 1 to 5 ps, so the tap crossing measured in a test run depends on the reading. Bisection on the measured crossing stalled at a 4 ps interval at fast_hot. The offset of a test edge is now its source time plus the slice's own delay, measured in a first run with every edge 60 ps ahead of the clock, less the clock crossing.
- With the test clock high for 1.45 ns, 119 of 374 reads at slow_cold were still between 20 and 80 % of vdd. An undecided latch keeps its held value, so the history shift read 42 ps without mismatch. The tests now keep the clock high for 2.5 ns, as the channel's half reference period does, and the same run read 26.7 ps with 17 undecided reads in 272.
- A reading taken outside the current interval, as the first run's often is, marked that side as read without moving it. A side now takes the offset of the first reading on it.
- The row's 17 latches load their shared clock differently from run to run, and its crossing moved by up to 0.9 ps between two runs of one typical sample. Bisection on the offset then left probes outside the interval, and the sample stopped with a 1.9 ps interval after 14 runs. The search now bisects on the source time and converts to offsets at the end.
- At 50 ps steps the interpolated clock and tap crossings moved the mean sampling point of one typical sample and its largest history shift by 2.4 ps each against 10 ps steps. At 20 ps steps both were within 0.3 ps of the 10 ps run, and the latch runs now take 20 ps steps.

The figures above come from `signoff sim signoff/dll_tdc.toml core --corner X` (schematic), without mismatch or with `--samples 10`, and from plain ngspice reruns of one sample's deck (typical, seed 6) with only the step changed.
