# Top bench spent an hour measuring its own edges

The first top bench read the PFD input edges with a `meas` command inside a `.control` loop, two calls for each reference period. Each call in the loop took seconds on the 1.2 us record, and the run had not finished its measures after an hour of CPU.

Fix: the 85 edges of each tap are ordinary `.meas` lines of the deck, which ngspice evaluates in one pass after the transient.
