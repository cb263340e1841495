# Bias benches over their CPU budget

With the shared lock search in place, ota, startup and noise took 359 s, 435 s and 565 s of CPU at typical (`/usr/bin/time signoff sim signoff/dll_tdc.toml BENCH --corner typical`), against 3 minutes a condition.

Cause: the search started from two fixed points and needed four to eight transients of the 34-slice trim chain, about 2.5 minutes a bench. It also left the trim chain toggling, so startup's four 350 ns transients simulated it too. ota swept vcn in 0.2 V steps and its follower in 10 mV steps, and noise found the switching point with about 70 DC points of the whole deck, each starting gmin stepping.

Fix: the search starts from a seed picked by the supply, steps with a slope of -3.9 per volt, and parks the trim chain when it is done. ota steps vcn by 0.3 V and its follower by 25 mV, and noise holds the unit at its switching point with a servo that acts only at DC. The sign-off run of commit 04e757b took 2.8, 2.7 and 1.5 minutes at typical (README).
