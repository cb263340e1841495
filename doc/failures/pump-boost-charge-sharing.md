# Idle acquisition branches shifted the lock

With the first cut of the acquisition branches in charge_pump, top at typical (schematic, `signoff sim signoff/dll_tdc.toml top --corner typical`) settled with a static phase error near +40 ps, against 17 ps for the first cut of the channel.

Cause: once acquisition ended the branches' tails were switched off, but their steering switches still followed dn and up. Between pulses each switch's inner node was charged towards a rail through the dump switch, and at each pulse it was connected to vcn. The charge shared in this way each period (a few fC, as much as several hundred ps of the 10 uA pump current) moved the lock point.

Fix: the steering switches of the acquisition branches take dn and up gated by boost, so they stay open once acquisition ends.
