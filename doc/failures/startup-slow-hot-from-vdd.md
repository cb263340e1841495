# Start from vdd unsettled at slow_hot

The lock's fourth corner, slow_hot (ss, 1.62 V, 125 C, passives high), was added to the channel's configuration. The startup bench there (`signoff sim signoff/dll_tdc.toml top ota startup noise --corner slow_hot` on commit ed42913, slice extracted) settles both starts from vss in 153.1 and 169.3 ns, but both starts from vdd, bare and with 2 pF on vcp, are still moving by more than 1 mV between 250 and 350 ns, so the bench prints `settle_ns = unsettled` and the startup row fails there.

The bare start from vdd was run again on the same deck for 700 ns with vcp and the replica node x written out (the deck copied from the run folder, one case, `wrdata`). vcp falls by only 65 mV in the first 50 ns, reaches 1.06 V at 100 ns and comes within 5 mV of its final 0.762 V at about 230 ns. It then creeps down by 2.4 mV between 250 and 350 ns and is still for the last 300 ns. The replica node x stays below 0.1 V until about 100 ns, so the OTA sees its full input step for the first 100 ns and slews vcp down at about 10 V/us, under the plan's 15 V/us.

Cause, by reading the waveform: at slow_hot the replica's pull-down (vcn near 1.13 V on a 1.62 V supply) is strong against a pull-up that stays off until vcp is well below vdd, so x sits at vss while vcp slews, and the OTA's slew sets the time. The loop settles, but past the 200 ns limit.

Fix: not made yet. It needs more slew current in the OTA's output stage when x is far below vref, or a start-up pull-down on vcp that acts while x is low, and it is listed in signoff/pending under startup with these figures.
