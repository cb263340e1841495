# Top bench over its CPU budget

The first whole-channel transient took about 40 minutes of CPU for 1.17 us at typical, against 25 minutes. The channel had about 1,700 MOSFETs, of which the 52 sense-amplifier latches (21 devices each) were two thirds, and device evaluation is about 75 % of ngspice's time here. The transient also ran at 20 ps steps, and its test hits began at 1 us, well after the loop had reached one period.

Fix: the test hits start at 0.75 us, which leaves margin over the lock time, and the run uses 50 ps steps (the 32-unit delay stays within 0.8 % of a 5 ps run).

This was not enough. In the sign-off run the top bench still took about 54 minutes at typical, while plain ngspice batch runs of the same deck took 25 minutes of CPU at slow_cold and fast_hot, and the cause of that difference was not found. A latch of fewer devices and a faster lock are the next steps. The item stays on the pending list.
