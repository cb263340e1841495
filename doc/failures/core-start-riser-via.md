# Core's line input cut off from its start port

The first extraction of `tdc_core` failed LVS with 313 nets against 312: the port `start` lacked the input dummy's two input gates, and those gates formed a net of their own. The met2 riser that takes the start tree copy down to the input dummy's `in` track was drawn, but no via2 joined it to the copy's met3 trunk, where the `start` label sits.

Fix: a via2 at the root of the start tree copy. The same slip is kept as the planted layout fault (`tests/faults/core_start_via.patch`), which LVS must catch.
