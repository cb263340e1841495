# Top bench ran its transient twice

The top deck carried both a `.tran` line and a `.control` block that called `run`. In batch mode ngspice runs the dot analysis first and then the control block, so each top run simulated the channel twice and its measures came from the first pass only.

Fix: the deck has no control block. It saves its nodes with `.save`, and every figure comes from `.meas` lines and the figure script.
