# Bias loop lost its margin on the stronger unit

With the first cut of the cascode-compensated OTA (degeneration L = 2 um, 0.25 pF compensation) and the replica following the stronger unit (starve pFET W 4.0 um, L 0.15 um, switch W 1.0 um), the ota bench gave 24.5 degrees bare and 3.2 degrees with 2 pF on vcp at the typical lock point (vcn 0.9855 V, vcp 0.858 V). The loop crossed over at 48.5 MHz while the OTA alone crossed at 12.6 MHz (`signoff sim signoff/dll_tdc.toml ota --corner typical`, slice extracted). The startup bench at typical saw both loaded cases still moving at 350 ns.

Cause: two things raised the loop gain. The start-up pull-down in bias_sense was on at the lock point (see the note on it), and it is itself a fast path from vcp back to vcp. The gain from vcp to the replica node also follows the starve pFET's gm, which the stronger unit raises.

Fix: the pull-down was made to switch off at lock, and the OTA's degeneration devices were made L = 6 um (about 75 kohm), with the compensation capacitor kept at 0.25 pF. On a scratch copy of the typical deck, with vcn fixed at its lock point, the loop then crossed at 10.5 MHz with 92 degrees bare and 86 degrees loaded.

A first attempt kept the pull-down as it was and made the capacitor 0.75 pF with L = 6 um. It reached 65 degrees at typical and 72 degrees at fs, but the capacitor's slew (about 5 V/us seen on vcp) left start-up from vdd at 200.5 ns at typical, over the 200 ns limit.
