# Sampled model runs at the DLL chain's trim

The first model bench trimmed vcn on the extracted DLL chain in every run and then ran the core at that vcn, with vcp from the core deck's own bias generator. At slow_cold with two mismatch samples (`signoff sim signoff/dll_tdc.toml model --corner slow_cold --samples 2` on the working tree of commit 41bc3bd, with the two-point table that a371bf3 committed) the core's mean bin came out 320.7 and 342.1 ps against the chain's 312.5 ps, so the printed agreement was 2.5 and 8.6 %. The two samples also took 93 and 122 s of ngspice time, over the 1.5 minutes a run.

Cause: each deck is a separate ngspice run, so the core deck's bias generator draws its own mismatch, unlike the channel, where one generator serves both lines. Its vcp came out 0.437 to 0.474 V against the trim deck's 0.427 to 0.433 V, and at slow_cold, where the pull-up has little overdrive, 40 mV of vcp moves the bin by several percent. The trim itself, two or three transients of the 34-slice chain, took about a minute of each sample.

Fix (a371bf3): a sampled run finds the core's own lock control, 16 units spanning 5 ns with vcp from the same deck, as the earlier core bench did, and its delay table is the core's own. Only the plain runs, which carry no mismatch, trim the chain and run the core at that control, and only they print the agreement, which the model_agreement row judges. In the same command the sampled runs took 48 and 49 s of ngspice time, and the sign-off run of bbb2cbc gives 0.5 to 0.9 minutes a sample.
