# Recorded runs of the loop

These runs of the whole channel are longer than CI allows, so they are make targets, and their results are kept here with the commit they ran on. Each runs both lines extracted (the slice and the core from `make layout`) and every other block as its schematic. The decks are written by `benches/top_deck.py` and read by `benches/top_figures.py` or `benches/gap_figures.py`. The configuration is `runs/loop.toml`, which includes `signoff/dll_tdc.toml` and adds the sf and fs corners (1.8 V, 27 C) and, from `runs/crossed_corners.toml`, the four other crossings of doc/crossed_corners.md.

A loop counts as locked from the comparison after which every tap 32 edge stays within 60 ps of the next tap 0 edge, judged up to the end of the phase window.

Each run of this size takes 1.7 GB of memory in ngspice (resident size read with ps during `make run-gaps`). On this machine (8 cores, 23 GB) fourteen at once ran out of memory and the kernel stopped two of them, so no more than twelve should run together. The CPU times below were taken while other runs shared the machine.

## Top at sf and fs

`make run-sf-fs` runs the top bench at sf and fs (1.8 V, 27 C), the crossings where the first cut's bias loop oscillated (fs) and stepped out of its rail inside the phase window (sf).

| Figure | sf | fs |
|---|---|---|
| wrong codes among the 11 reads | 0 | 0 |
| lock time | 0.40 us | 0.37 us |
| ready after en | 0.54 us | 0.51 us |
| largest phase error while ready is high | 31 ps | 45 ps |
| static phase error, last 50 ns of the power window | 17.2 ps | 40.4 ps |
| chain delay | 0.998 periods | 1.004 periods |
| mean bin | 308.8 ps | 311.4 ps |
| ripple | 2.9 mV | 3.2 mV |
| power | 0.682 mW | 0.666 mW |
| vcn, vcp locked | 0.927 V, 0.781 V | 1.077 V, 0.933 V |
| peak chain delay during acquisition | 12.99 ns at 0.35 us | 10.04 ns |

Run: `make run-sf-fs` on commit 71faa39 (`signoff sim runs/loop.toml top --corner sf,fs`), 1,718 s of CPU for both corners (shared with other runs). The same target on commit c4e3f8c, before the lock window, gave the same loop within a few ps (lock at 0.40 and 0.37 us, 17.8 and 40.4 ps over the last 50 ns).

Both corners lock and read every test hit right. At sf vcp sits on its lower rail (about 8 mV) until vcn has fallen to about 1.3 V, and then the OTA slews it up at about 11.5 V/us, slower than vcn moves under boost (waveforms of the top deck at sf on commit 11809b9, which has the same bias generator, cut at 450 ns). The chain therefore runs fast for longer than it should, vcn overshoots, and when vcp catches up the delay rises from 8.4 ns to 10.9 ns and peaks at 12.99 ns (1.30 periods) before the loop pulls it back by 0.42 us. That is under the 1.39 periods at which tap 23 would read low and under the 1.5 periods at which the PFD would pair the wrong edges, and the loop is settled long before the phase window, but the step in the delay that R17 describes is still there. It comes from the OTA's slew rate, which is under the plan's 15 V/us at sf, and stays on the pending list.

The earlier run of the same target on commit 761ac34 (2,521 s of CPU) failed at sf: the loop restarted at 0.35 us and the test hits read wrong codes. The restart came from a dip of run at the count of 32 (doc/failures/run-dip-at-count-32.md), which cleared the first-comparison latches while vcp was still catching up. fs locked there too, at 0.44 us with 36.4 ps.

## Power-up with en high

`make run-powerup` starts the channel with en high at power-up, vcn at 0 V, vcp at vdd and the power-on reset capacitor empty. The counted hold must keep run low until vcn has risen to vdd and vcp has left vdd. The deck counts its edge measures from the earliest release of run, and its power and phase window is at 0.80 to 0.90 us (phase over the last 50 ns).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| first edge into the chain | 0.28 us | 0.40 us | 0.23 us |
| chain delay at that edge | 4.42 ns | 6.45 ns | 3.98 ns |
| lock time from power-up | 0.49 us | 0.81 us | 0.41 us |
| ready after power-up | 0.63 us | 0.87 us | 0.57 us |
| largest phase error while ready is high | 20 ps | 29 ps | 50 ps |
| static phase error (0.85 to 0.90 us) | 8.6 ps | 27.6 ps | 40.4 ps |
| chain delay | 1.001 periods | 1.003 periods | 1.004 periods |
| mean bin | 309.9 ps | 310.5 ps | 310.8 ps |
| ripple | 2.8 mV | 3.3 mV | 3.1 mV |
| wrong codes among the 10 test hits | 0 | 0 | 0 |
| vcn, vcp locked | 0.997 V, 0.862 V | 1.068 V, 0.438 V | 0.982 V, 1.350 V |

Run: `make run-powerup` on commit 71faa39 (`signoff sim runs/loop.toml top_powerup --corner typical,slow_cold,fast_hot`), 3,463 s of CPU for the three corners (shared with other runs). At every corner the chain's first delay after release is within 20 ps of the one in the run from enable (4.40, 6.43 and 3.98 ns in top), so the hold had brought vcn to vdd and vcp down from vdd before run rose, and the acquisition that followed was the same as from enable. Each corner locks 0.18 to 0.41 us after its first edge, and the power-on reset releases the counter latest at slow_cold. `ready` rises after the lock at every corner, 0.06 to 0.16 us after it, and the largest phase error while it is high is the static error of the corner and its settling tail. There is no read with en low in this run, because en is never low.

The same target on commit 07ad77b, before the lock window, gave the same first edges and lock times within 0.01 us, with `ready` at the count of 48 (0.60, 0.72 and 0.55 us), before the lock at slow_cold. Earlier runs failed or were refused: on commit 0822af0 (first-cut bias generator) slow_cold locked at 0.86 us, and on commit 761ac34 typical and fast_hot locked and read every hit right, but the deck's edge measures ended before the window, so the figure script refused them (doc/failures/power-up-deck-edge-count.md).

## Maximum external load

`make run-load` runs the top deck with the port table's largest external loads, 1 pF on vcn and 2 pF on vcp, added at the ports. The loaded loop acquires more slowly, so this deck opens its power and phase window at 1.1 us instead of 0.55 us.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong codes among the 11 reads | 0 | 0 | 0 |
| lock time | 0.67 us | 0.72 us | 0.64 us |
| static phase error | 10.0 ps | 10.0 ps | 44.0 ps |
| chain delay | 1.001 periods | 1.001 periods | 1.004 periods |
| mean bin | 309.4 ps | 310.0 ps | 310.6 ps |
| ripple | 1.2 mV | 1.1 mV | 1.0 mV |
| vcn, vcp locked | 0.997 V, 0.862 V | 1.069 V, 0.437 V | 0.982 V, 1.350 V |

Run: `make run-load` on commit c4e3f8c for typical and slow_cold (6,995 s of CPU for the three corners), where the phase error is taken over the whole window from 1.10 to 1.20 us. Its fast_hot run was stopped by the kernel's out-of-memory killer after 30 minutes, and was run again with a command of its own on commit 07ad77b (`signoff sim runs/loop.toml top_load --corner fast_hot`, 2,708 s of CPU), whose deck takes the phase error over the last 50 ns of the window. With the load the chain approaches one period from below without overshoot at every corner. Boost, which ends at the count of 32, leaves it at about 7.3 ns at typical and slow_cold, so the last part of the approach runs on the 10 uA pump. The ripple is lower than without the load, as the larger capacitances would suggest.

The first run of this target, on commit 11809b9 before the run latch, still had the deck's window at 0.55 us. typical and fast_hot were then still acquiring at the window (0.966 periods), and slow_cold restarted twice at the count of 32 through the dip of run (doc/failures/run-dip-at-count-32.md), which is what moved the window to 1.1 us and led to the latch.

## Codes read while ready is high

`make run-ready` runs the channel with the largest external loads, 1 pF on vcn and 2 pF on vcp, with a hit at the centre of bin 8 or bin 15 in every period from the first edge into the chain. The code and `ready` are read 4.8 ns after each stop, just before the histogram logic takes them on the falling edge of ref. After the first lock the reference is held low for 100 ns from 1.10 us, so the loss timer restarts the loop, which then locks again. The deck, `runs/top_ready.sp`, is written by `benches/top_deck.py` (`ready_deck`), and `benches/ready_figures.py` counts the codes read wrong while `ready` is high and takes the largest phase error of a PFD comparison made while it is high. The rows `function_ready_load` and `ready_locked_load` in `runs/loop.toml` hold them to 0 and 60 ps.

| Figure | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| locked within 60 ps, after en | 0.67 us | 0.72 us | 0.64 us | not locked |
| ready after en | 0.78 us | 0.81 us | 0.78 us | does not rise |
| locked within 60 ps, after the reference returns | 0.66 us | 0.72 us | 0.64 us | not locked |
| ready after the reference returns | 0.78 us | 0.81 us | 0.78 us | does not rise |
| codes read while ready is high | 46 | 40 | 46 | none |
| codes read wrong while ready is high | 0 | 0 | 0 | no figure |
| largest phase error while ready is high | 20 ps | 20 ps | 32 ps | no figure |

Run: `make run-ready` on commit 71faa39 (`signoff sim runs/loop.toml top_ready --corner typical,slow_cold,fast_hot,slow_hot`), 12,655 s of CPU for the four corners (shared with other runs). At the three first corners the chain approaches one period from below, enters the lock window 100 to 190 ps short, and `ready` rises 16 periods later, 0.09 to 0.14 us after the loop is within 60 ps. At slow_hot the loop is 200 ps short when the reference stops and 300 ps short at the end of the run, so `ready` never rises and the rows have no figure there; that is the slow_hot loop listed in `signoff/pending`.

The same deck on commit 83abd96, with `ready` at the count of 48 (typical and slow_cold, 4,387 s of CPU), read 22 and 33 of 106 codes wrong while `ready` was high, with phase errors of up to 801 and 1255 ps then (doc/failures/ready-before-lock.md).

## Missing reference edges and a 250 ns gap

`make run-gaps` locks the loop from enable and then takes reference edges away: one edge, two edges, three edges and 25 edges (a 250 ns gap), each event 70 periods after the end of the one before. The four events are split over two decks that run at once, `runs/top_gap_edges.sp` (one and two edges, 2.16 us) and `runs/top_gap_long.sp` (three edges and the 250 ns gap, 2.41 us). `benches/gap_figures.py` pairs the tap 0 and tap 32 edges in order within each run of the chain, from one rise of run to the next, prints whether the loop restarted, the peak chain delay after the event, and judges each relock from the last five comparisons before the next event or the end.

| Event | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| lock from enable | chain delay, phase | 1.001 periods, 10.8 ps | 1.002 periods, 23.4 ps | 1.004 periods, 44 ps |
| | ready after en | 0.51 us | 0.63 us | 0.50 us |
| one missing edge | restart | no | no | no |
| | peak chain delay | 1.18 periods | 1.13 periods | 1.20 periods |
| | ready low, from the missing edge | 26 to 257 ns | 26 to 288 ns | 26 to 256 ns |
| | relocked | 1.001 periods, 10 ps | 1.002 periods, 16 ps | 1.005 periods, 50 ps |
| two missing edges | restart | yes (slip) | no | yes (slip) |
| | peak chain delay | 1.48 periods | 1.37 periods | 1.53 periods |
| | ready back, from the first missing edge | 0.56 us | 0.32 us | 0.55 us |
| | relocked | 1.001 periods, 10 ps | 1.002 periods, 16 ps | 1.005 periods, 50 ps |
| three missing edges | restart | yes (slip) | yes (slip) | yes (slip) |
| | peak chain delay | 1.86 periods | 1.67 periods | 1.88 periods |
| | ready back, from the first missing edge | 0.57 us | 0.69 us | 0.56 us |
| | relocked | 1.001 periods, 10 ps | 1.003 periods, 26 ps | 1.005 periods, 50 ps |
| 250 ns gap | restart | yes (loss) | yes (loss) | yes (loss) |
| | ready back, from the reference's return | 0.51 us | 0.63 us | 0.50 us |
| | relocked | 1.001 periods, 10 ps | 1.002 periods, 22 ps | 1.005 periods, 50 ps |

Run: `make run-gaps` on commit 71faa39 (`signoff sim runs/loop.toml top_gap_edges top_gap_long --corner typical,slow_cold,fast_hot`), 18,701 s of CPU for the six runs (shared with other runs).

One missing edge leaves dn on for a period, and the loop gain at lock (0.12 to 0.26 a period) stretches the chain to 1.13 to 1.20 periods. The slip rule then sees tap 23 low only once, for the empty period, and the loop rides through without a restart, as R21 asks. Two missing edges stretch it to 1.37 to 1.53 periods. At typical and fast_hot tap 23 then reads low twice in a row and the loop restarts, which is the slip rule doing its work: past 1.5 periods the PFD would pair the wrong edges and settle at two periods. Three missing edges go past 1.5 periods at every corner and restart the loop the same way. The 250 ns gap holds dn for longer than the loss timer, which restarts the loop 42 to 65 ns after the first missing edge. Every event ended locked at one period, and no run locked at two periods. Edge times after 1 us are printed to 10 ps, so the phase figures late in the run have that resolution.

`ready` falls at every event. After one missing edge it falls at the second reading outside the lock window, 26 ns after the missing edge, so it is still high for the two stops after it. The first reads overflow if a hit came in the period without a stop, and the second reads the line with the chain stretched, so both can count a wrong code. A drop at the first reading would chatter on the chain's jitter at slow_cold, which the noise bench's .noise estimate puts at 65 ps rms over 16 units. It comes back 16 readings after the chain is inside the window again. At a restart `ready` falls with run and comes back as it does from enable.

The same target on commit 2a029a7 (23,734 s of CPU, with its fast_hot long deck on 07ad77b), before the lock window, gave the same restarts, peaks and relocks within a few ps; `ready` then stayed high through one missing edge.

The first run of this target, on commit 0822af0, failed at every corner: one missing edge restarted the loop through the slip rule, the events were 30 periods apart and fell into the reacquisitions, and the figure script paired edges by count and lost the pairing after each restart (doc/failures/slip-rule-on-missing-edge.md). Every corner still ended locked at one period after the 250 ns gap.

## PFD and pump with mismatch

`make run-mismatch` runs the top bench at slow_cold with three fixed-seed mismatch samples, so the PFD, the charge pump, the loop control, the bias generator and both extracted lines all mismatch. The row `function_mismatch` in `runs/loop.toml` holds every test hit right in every sample.

| Figure | sample 1 | sample 2 | sample 3 |
|---|---|---|---|
| wrong codes among the 11 reads | 0 | 0 | 1 (b15 read as overflow) |
| lock time | 0.55 us | 0.61 us | 0.57 us |
| static phase error (0.60 to 0.65 us) | 5.4 ps | 72.8 ps | 48.4 ps |
| mean bin | 306.4 ps | 301.1 ps | 304.6 ps |
| start offset (worst of the four hits) | -28 ps | 57 ps | -37 ps |
| vcn, vcp locked | 0.999 V, 0.172 V | 1.059 V, 0.431 V | 1.067 V, 0.435 V |
| vcp over the power window | 0.147 to 0.197 V | | |

Run: `signoff sim runs/loop.toml top_mismatch --corner slow_cold --samples 3 -j 3 --out build/runs/top_mismatch2` on commit 07ad77b (the command of `make run-mismatch` with its own output folder), 4,403 s of CPU. The row `function_mismatch` missed in sample 3.

- Sample 3 read the bin 15 test hit as overflow. Its TDC line came out 2.5 % short (mean bin 304.6 ps, 16 units in 4.874 ns) and its start offset was -37 ps, so the hit, placed at the nominal centre of bin 15, lay 4.882 ns before the stop in the line's own terms, 8 ps past tap 16. The DLL locks its own 32 units to one period, and the 16 units of the TDC line mismatch against them. This is the unit mismatch that the core's rows already miss (doc/mismatch.md), seen here as a wrong code.
- In sample 1 the bias generator put vcp at 0.15 to 0.20 V, far below the 0.44 V of the nominal slow_cold, and vcp was still rising through the power window, which the top bench reads as 49.7 mV of ripple. That is below the point where the OTA's output sink leaves saturation at slow_cold (the ota bench puts the nominal vcp 380 mV above it), so the bias loop was slow there. The code reads were still right.
- Sample 2 was still settling at 0.60 to 0.65 us (72.8 ps over the last 50 ns of the window, 54 to 61 ps over its last three comparisons).

The same seeds gave other draws than in an earlier run of this target on commit 11809b9 (about 25 minutes of CPU a sample), where sample 1 had vcp at 0.432 V. The loop control has gained devices since, which most likely moved the draws of the instances after them; this was not checked. That run read every test hit right in all three samples, with 57.3, 137.3 and 62.3 ps over the whole 100 ns window of its deck, all three still settling.
