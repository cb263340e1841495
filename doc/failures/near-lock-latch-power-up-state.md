# Acquisition ended at release at fast_hot

With the bias generator on the stronger unit, top at fast_hot (`signoff sim signoff/dll_tdc.toml top --corner fast_hot`, both lines extracted) never acquired. vcn fell from vdd by only about 0.2 V in 300 ns, the chain stayed near 4 ns, and the phase window found vcn back at vdd. The same deck run in plain ngspice without the sign-off's compatibility mode (hsa) locked at 0.45 us, which first made the fault look like a bench problem.

Cause: boost is cut by the near-lock latch, which is set by tap 23 high and tap 33 low at a tap 0 edge. The latches of slices 23 and 33 are clocked by tap 0, which does not move while run is low, so at release they still hold the states they took at power-up. In the failing run the operating point left q23 high and q33 low, the near-lock latch was set 6 ns after run rose (waveforms of the same deck with the sign-off's ngspice settings), and the loop slewed on the 10 uA pump alone. Which state the latches power up in depends on the solver, so typical and slow_cold happened to start with q23 low.

Fix: the near-lock latch can only be set after the first dn-led comparison, which comes after the first tap 0 edge has clocked both latches.
