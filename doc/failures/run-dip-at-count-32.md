# Restart at sf in mid-acquisition

`make run-sf-fs` on commit 761ac34 (doc/loop_runs.md) never locked at sf. The chain delay rose from 8.4 ns to 10.75 ns in one period at 0.34 us, the loop restarted at 0.35 us, and the test hits read wrong codes. We first took the restart for the bias generator stepping vcp off its rail.

Cause: run was decoded as c4 or c5 from the ripple counter. At the count of 32, c4 falls one toggle delay before c5 rises, and run dipped to about 1.5 V in between (waveforms of `signoff sim runs/loop.toml top --corner sf` cut at 450 ns on commit 11809b9). The dip cleared the first-comparison latches and the near-lock latch, which run holds empty while it is low. At sf the OTA was still slewing vcp up after leaving its rail at vcn = 1.3 V, so the chain was a little slower than one period at that moment, and the first comparison after the dip was up-led. The slip rule takes an up-led first comparison for a chain that started too slow, and restarted the loop. At the locked corners the chain was still fast at the count of 32, so the comparison after the dip was dn-led and the loop went on. The dip still showed there: it opened the loop capacitor's reset switch for a moment and kicked vcn up by about 10 mV (at sf, from 0.895 to 0.906 V), and with the external load slow_cold restarted twice through it (`make run-load` on commit 11809b9).

Fix: run is now a set-reset latch, set when c4 first rises and cleared only by clr, so nothing in the count can move it. Without the kick, top locks sooner at typical and fast_hot (0.38 and 0.34 us, from 0.45 and 0.40 us), and the slow_cold tail is longer (73.6 ps over the old 100 ns phase window, from 55.0 ps), which is why the phase window is now the last 50 ns of the power window (`signoff sim signoff/dll_tdc.toml top` at the three corners on commit c4e3f8c).
