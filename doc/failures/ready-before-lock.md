# ready before lock with the largest external load

`ready` was the count of 48 reference periods after en or a restart, not a reading of the loop. With 1 pF on vcn and 2 pF on vcp the loop takes longer to lock than that count, so `ready` rose while the chain was still short and the histogram logic would have counted wrong codes.

`make run-ready` on commit 83abd96, at typical and slow_cold (`signoff sim runs/loop.toml top_ready --corner typical,slow_cold`), showed it. The deck puts a hit at the centre of bin 8 or bin 15 in every period and reads the code and `ready` 4.8 ns after each stop, and it holds ref low for 100 ns after the first lock.

| Figure | typical | slow_cold |
|---|---|---|
| ready after en | 0.479 us | 0.480 us |
| locked within 60 ps, after en | 0.673 us | 0.723 us |
| ready after the reference came back | 0.476 us | 0.477 us |
| locked within 60 ps after it came back | 0.661 us | 0.721 us |
| codes read wrong while ready was high, of 106 | 22 | 33 |
| largest phase error while ready was high | 801 ps | 1255 ps |

The wrong codes were bin 8 read one or two bins high and bin 15 read as overflow, in the periods after each rise of `ready`. Without the load, top locked at 0.38 and 0.34 us at typical and fast_hot, before the count, and at 0.58 us at slow_cold, 0.10 us after it (sign-off run of bbb2cbc). Its test hits come after both and read right, so it never showed the fault.

Fix: `ready` now comes from a lock window. Acquisition still ends at the count of 32. From then on each tap 32 edge samples taps 0 and 2, each reading out of the window empties the counter, and `ready` is set when c4 rises again, after 16 readings in a row inside the window. It falls at the second reading in a row outside. The slip rule, which `ready` used to arm, is now armed from the first rise of `ready` and stays armed until a restart, so a missing edge that drops `ready` does not also disarm the check that must catch the slip that may follow.

The first cut of the window read taps 31 and 33 at each tap 0 edge, and a run of the same deck with it (typical and slow_cold, on a working tree that was not committed) failed. Tap 0's buffer and the latch's own sampling point delay the reading by about a unit (250 ps at typical and 330 ps at slow_cold, from the phase errors at which the readings entered the window), so that window spanned about -60 to +580 ps at typical and began above the lock point at slow_cold. There the loop settled at +10 to +20 ps, the readings sat on the window's edge, `ready` rose only at 1.02 us and did not come back after the gap by the end of the run. Taps 0 and 2 sampled by tap 32 are shifted the other way, so the window's lower edge lies 100 to 190 ps below the lock point, and they take the two latch clocks that tap 32 already drove for balance (taps 21 and 22), so both PFD inputs keep their load. With this window the same deck reads no wrong code while `ready` is high at typical, slow_cold and fast_hot (doc/loop_runs.md).

The first netlist of the counter clear gave its NAND of acq and missd a stack node with the name that the near-lock set's pull-up stack already used. While a reading was out of the window the NAND's lower nfet held that node at about 0.25 V, so near could not set until the chain was inside the lock window, and loop_ctrl drew about 50 uA more. The sign-off run of commit 4d76aad showed it only as power at slow_hot, 0.656 mW against 0.572 mW with the count of 48 (`signoff sim signoff/dll_tdc.toml top --corner slow_hot` on commit 83abd96), where every reading is out of the window. A deck of loop_ctrl alone at ss, 1.62 V, 125 C (not committed), with its window inputs held out of the window, drew 66.7 uA, and 17.3 uA once the node had a name of its own (commit 71faa39). Every run in doc/loop_runs.md and the README was made again on the corrected netlist.
