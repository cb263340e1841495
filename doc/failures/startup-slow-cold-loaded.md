# Loaded start from vdd unsettled at slow_cold

With the final pull-down sizes, the startup bench at slow_cold (`signoff sim signoff/dll_tdc.toml startup --corner slow_cold`, slice extracted) settles the bare start from vdd in 158.8 ns and both starts from vss in 126.3 and 140.4 ns. With 2 pF on vcp the start from vdd was still moving by more than 1 mV between 250 and 350 ns, so the bench prints `settle_ns = unsettled` and the startup row fails there. At typical the same case settles in 146.0 ns.

Cause: the shared lock search left its 32-unit trim chain toggling at 25 MHz after it had found the lock point, so every start-up transient also simulated 34 switching slices on vcp and vcn. The kicks of their gates on vcp are the likely reason the loaded case kept moving by more than 1 mV. This was not confirmed with waveforms, because the bench keeps none.

Fix: the lock search parks the trim chain's input low once it is done. The same case then settled in 194.2 ns at slow_cold (`signoff sim signoff/dll_tdc.toml startup --corner slow_cold` on commit 49ecfd7, slice extracted), inside the 200 ns limit, and the bench took 212 s of CPU there instead of about 7 minutes.
