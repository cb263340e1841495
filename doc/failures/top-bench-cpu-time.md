# Top bench over its CPU budget

The first whole-channel transient took about 40 minutes of CPU for 1.17 us at typical, against 25 minutes. The channel had about 1,700 MOSFETs, of which the 52 sense-amplifier latches (21 devices each) were two thirds, and device evaluation is about 75 % of ngspice's time here. The transient also ran at 20 ps steps, and its test hits began at 1 us, well after the loop had reached one period.

Fix: the test hits start at 0.75 us, which leaves margin over the lock time, and the run uses 50 ps steps (the 32-unit delay stays within 0.8 % of a 5 ps run).

This was not enough. In the sign-off run the top bench still took about 54 minutes at typical, while plain ngspice batch runs of the same deck took 25 minutes of CPU at slow_cold and fast_hot, and the cause of that difference was not found. A latch of fewer devices and a faster lock were the next steps.

Second fix: the deck runs on KLU (about a quarter less CPU than the default solver on this deck, same steps), the pump carries 20 uA more each way until the chain is within a unit of one period, the counted hold is 16 periods, and the phase window (also the power window) starts at 0.55 us with the test hits after it. The simulated time fell from 1.17 us to 0.74 us. `signoff sim signoff/dll_tdc.toml top --corner typical` on commit 49ecfd7 then took 1,299 s of CPU (21.6 minutes), inside the 25 minute budget, and 1,301 s and 1,234 s at slow_cold and fast_hot. The cause of the factor of two seen in the first sign-off run was not found, and the README gives the time of the landing's own sign-off run.

## Over the budget again

In the sign-off run of commit 7cbfa12 top took 1,504 s of ngspice time at typical (25.1 minutes), just over the budget. The deck had not changed in a way that moves its steps: its figures agree with those of the run on d723e25 as the README prints them, and there it took 23.4 minutes. The unchanged range bench took 16 % longer in the same run, so most of the rise is the machine. No fix was made. The next sign-off run, of commit b2f9119 with the same top deck, took 1,473 s (24.6 minutes), inside the budget, so the budget holds with about 2 % margin on this machine and the item is off the pending list.
