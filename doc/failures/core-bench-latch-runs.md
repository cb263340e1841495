# Core bench spent its time on the idle core

A core bench sample took about 2.1 minutes of ngspice time in the sign-off run of commit d723e25 (62.1 minutes for the 30 samples, against a 75 s budget a sample). In a copy of that run's fast_hot sample 1 the six latch runs took 84 s of the 112 s, at 11 to 21 s each.

Cause:
- The latch row and the extracted core were one circuit. During the latch search the core is idle (start and stop held low), but its 18 slices and stop path were still solved at every time point of every latch run, more than half of the devices in the circuit.

Fix:
- The bench is a command, `benches/core.py`, that runs the line (`benches/core_line.sp`) and the latch row (`benches/core_latch.sp`) as two decks at the corner's header and netlist. The line deck prints the tap and clock edge shapes, and the command hands them to the latch deck as `.csparam` values. The six latch runs now take 8 to 26 s, and a sample 35 to 50 s (`signoff sim signoff/dll_tdc.toml core --corner slow_cold --samples 2`, and fast_hot). In the sign-off run of commit 7cbfa12 the 30 samples took 23.2 minutes.
- The latch deck must not draw the same mismatch as the line deck, or its latches repeat the draws of the line deck's first devices. ngspice keeps the first `.option seed` it reads, and a second option line after the header changed no figure. The command therefore writes a copy of the header with the seed moved by 100,000.
