# Core bench over its CPU budget

The first core bench took 1,169 s of CPU for one run at typical without mismatch (`signoff sim signoff/dll_tdc.toml core --corner typical`, schematic, timed with `/usr/bin/time`), against a budget of about 1 minute. Three causes were found:

- Every operating point, one before each transient, went through gmin stepping on the bias loop (the OTA around the replica) and took 800 to 3,800 Newton iterations, more than the transient that followed.
- The lock trim mixed 50 ps and 20 ps points. The coarse points read about 1 % slow, the secant overshot, and the search took six points.
- The latch search stalled above 1 ps and ran 11 transients (see the note "Core bench latch search read the wrong held value").

Fix: `.nodeset` guesses for the bias loop's nodes at each corner, told apart by vdd, bring every operating point down to 20 to 70 iterations. The trim starts from the corner's lock point and runs every point at 20 ps, and it ends in two or three points. The latch search bisects on the source time and ends in eight runs.

This is not enough. The bench has about 1,060 MOSFETs (the core, 17 separate slices for the latches, the bias generator and the stop buffers), and ngspice spends about 40 s on subcircuit and parameter expansion of the kit's models before the first analysis. A run without mismatch now takes 203 s of CPU at slow_cold and 214 s at fast_hot (the same command with `--corner`, schematic). The item stays on the pending list.

## On the extracted core

With the drawn core extracted, the same bench layout took 156 s at typical and 221 to 304 s at fast_hot and slow_cold, without mismatch. Three more causes were found:

- Several of the core's latches settled mid-rail at the operating point (one q at 0.83 V), and every analysis went through gmin stepping (about 1,000 iterations, 6 s). The core's latch outputs now have a `.nodeset` of 0, and the operating point takes about 60 iterations.
- The latch search ran seven transients of 9.5 ns on 17 whole slices with their extracted wiring.
- Latches whose intervals had closed were still probed at their boundary in every later run, where they regenerate slowly. After one latch left its bracket, the last runs of a sample grew to 1,000 time points each.

Fix: the latch row is 17 schematic `sample_latch` cells on stiff sources shaped like the extracted tap and stop, the search ends at 2 ps intervals and parks closed latches 60 ps late, the last lock point doubles as the unit-delay run, and the deck uses KLU. A run without mismatch now takes 66.6 s of CPU at typical and 67.1 s at slow_cold (`/usr/bin/time -v signoff sim signoff/dll_tdc.toml core --corner X --samples 0 -j 1`). A mismatch sample needs one to three lock points and took 92 to 104 s in the 10-sample runs at the three corners, over the 75 s budget, and setting up the circuit alone takes 22 to 25 s of it. The item stays on the pending list.

A shorter latch test (read 1.1 ns after the clock, steps of up to 100 ps) saved about 7 s a run but moved the slow_cold point holding 1 by 6 ps, because undecided latches read as the value they held, and was dropped.

## The idle core in the latch runs

A core bench sample took about 2.1 minutes of ngspice time in the sign-off run of commit d723e25 (62.1 minutes for the 30 samples, against a 75 s budget a sample). In a copy of that run's fast_hot sample 1 the six latch runs took 84 s of the 112 s, at 11 to 21 s each.

Cause:
- The latch row and the extracted core were one circuit. During the latch search the core is idle (start and stop held low), but its 18 slices and stop path were still solved at every time point of every latch run, more than half of the devices in the circuit.

Fix:
- The bench is a command, `benches/core.py`, that runs the line (`benches/core_line.sp`) and the latch row (`benches/core_latch.sp`) as two decks at the corner's header and netlist. The line deck prints the tap and clock edge shapes, and the command hands them to the latch deck as `.csparam` values. The six latch runs now take 8 to 26 s, and a sample 35 to 50 s (`signoff sim signoff/dll_tdc.toml core --corner slow_cold --samples 2`, and fast_hot). In the sign-off run of commit 7cbfa12 the 30 samples took 23.2 minutes.
- The latch deck must not draw the same mismatch as the line deck, or its latches repeat the draws of the line deck's first devices. ngspice keeps the first `.option seed` it reads, and a second option line after the header changed no figure. The command therefore writes a copy of the header with the seed moved by 100,000.

At 46 s a sample on average in that run, and 53 s in the sign-off run of commit b2f9119, the bench is inside its 75 s budget, and the item is off the pending list.
