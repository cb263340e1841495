# Loaded start from vdd unsettled at slow_cold

With the final pull-down sizes, the startup bench at slow_cold (`signoff sim signoff/dll_tdc.toml startup --corner slow_cold`, slice extracted) settles the bare start from vdd in 158.8 ns and both starts from vss in 126.3 and 140.4 ns. With 2 pF on vcp the start from vdd was still moving by more than 1 mV between 250 and 350 ns, so the bench prints `settle_ns = unsettled` and the startup row fails there. At typical the same case settles in 146.0 ns.

Cause: not found yet. The pull-down now turns off earlier in the fall than with the copies sized before it (pFET copy W 0.84, L 0.15 against W 0.42, L 0.25), which leaves more of the fall to the OTA's class A sink and to the compensation capacitor's slew. Whether the case is a slow tail or a ring was not looked at, because the bench keeps no waveform.

Fix: none yet. The row is listed as open.
