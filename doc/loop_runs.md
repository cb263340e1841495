# Recorded runs of the loop

These runs of the whole channel are longer than CI allows, so they are make targets, and their results are kept here with the commit they ran on. Each runs both lines extracted (the slice and the core from `make layout`) and every other block as its schematic. The decks are written by `benches/top_deck.py` and read by `benches/top_figures.py` or `benches/gap_figures.py`. The configuration is `runs/loop.toml`, which includes `signoff/dll_tdc.toml` and adds the sf and fs corners (1.8 V, 27 C).

A loop counts as locked from the comparison after which every tap 32 edge stays within 60 ps of the next tap 0 edge, judged up to the end of the 100 ns phase window.

## Power-up with en high

`make run-powerup` starts the channel with en high at power-up, vcn at 0 V, vcp at vdd and the power-on reset capacitor empty. The counted hold must keep run low until vcn has risen to vdd and vcp has left vdd.

| Figure | slow_cold |
|---|---|
| ready after power-up | 0.72 us |
| lock time | 0.86 us |
| static phase error in the window (0.80 to 0.90 us) | 81.7 ps |
| chain delay | 1.008 periods |
| wrong codes among the test hits | 0 of 10 in range |
| vcn, vcp locked | 1.068 V, 0.439 V |

Run: `make run-powerup CORNERS=slow_cold` on commit 0822af0, 1,575 s of CPU. That commit still had the first-cut bias generator and the near-lock latch without its enable (doc/failures/near-lock-latch-power-up-state.md). The hold held run low until vcn was at vdd, and the acquisition that followed was the same as from enable, 210 ns later. The loop was still settling through the phase window (132 ps at its start, 50 ps at its end), which is the slow_cold tail described under the top bench in `signoff/pending`. That deck also read the code at 27.5 ns, where a run from enable reads with en low. It read 00010110000000000, because at power-up the stop path is not biased and the latches keep their power-up states until ready rises (M8 of the design review). En is never low in this run, so that read was taken out of the power-up deck afterwards.

`make run-powerup CORNERS=typical,fast_hot JOBS=2` on commit 761ac34 (3,430 s of CPU for both) locked at both corners and read every test hit right, but the figure script refused both runs: the deck measures 55 tap 0 and tap 32 edges from the latest edge at which the power-on reset can release run, and at these corners run rose earlier, so the measured edges end at 0.83 us and 0.78 us, before the phase window (0.80 to 0.90 us) is over. Read from the edge measures and the code reads:

| Figure | typical | fast_hot |
|---|---|---|
| ready after power-up | 0.60 us | 0.55 us |
| chain within 60 ps of one period from | about 0.56 us | about 0.46 us |
| chain delay at the last measured edge | 10.01 ns | 10.04 ns |
| wrong codes among the 10 test hits | 0 | 0 |
| vcn, vcp in the phase window | 0.997 V, 0.862 V | 0.982 V, 1.350 V |

The deck generator must count the edges from the earliest release, and the figure script must then accept tap 0 measures that run one past the last tap 32 measure, before this run gives its figures by itself.


## Missing reference edges and a 250 ns gap

`make run-gaps` locks the loop, then removes one, two and three reference edges (30 periods apart) and finally 25 edges (a 250 ns gap), and each event should end locked at one period before the next one. `benches/gap_figures.py` pairs tap 0 and tap 32 edges by their count and judges each relock from the last five comparisons before the next event.

Run: `make run-gaps` on commit 0822af0 (first-cut bias generator, near-lock latch without its enable), about 72 minutes of CPU a corner. It failed at every locked corner, and the figure script refused every run because the tap 0 and tap 32 edge measures no longer paired up. Reading the edge measures by hand gave this:

- The loop locked at one period before the first event (10.01 ns at typical, 10.05 ns at slow_cold, 10.04 ns at fast_hot at 0.67 us).
- The first event, one missing edge, restarted the sequence at every corner (ready fell at 0.704 us). With no edge in the chain for a period, tap 23 reads low at the next tap 0 edge, which the slip rule takes for a chain delay past 1.4 periods.
- A restart needs about 45 periods (the 16-period hold and the acquisition), so the later events, 30 periods apart, fell into reacquisitions. During the holds the two taps stopped counting alike, which is what broke the pairing.
- After the 250 ns gap every corner relocked at one period within about 0.6 us and stayed there to the end of the run (2.66 us): the last tap 32 edges trail their tap 0 edges by a whole number of periods plus 0.00 ns at typical, 0.02 ns at slow_cold and 0.05 ns at fast_hot.

With the pairing broken, the peak delay after each event was not measured, so this run does not show R21's bound. It shows no lock at two periods at the end. Two changes are needed before this run can give figures: the events must lie at least 60 periods apart, and the figure script must pair edges by time instead of count. Whether one missing edge should restart the loop at all is open; the loop rides through it without a restart only if the slip rule waits for a second low reading of tap 23.

## Top at sf and fs

`make run-sf-fs` runs the top bench at sf and fs (1.8 V, 27 C), the crossings where the first cut's bias loop oscillated (fs) and stepped out of its rail inside the phase window (sf).

| Figure | sf | fs |
|---|---|---|
| wrong codes among the 11 reads | 9 (run restarted) | 0 |
| lock time | not locked | 0.44 us |
| static phase error in the window | not measured | 36.4 ps |
| chain delay | not measured | 1.004 periods |
| mean bin | not measured | 311.4 ps |
| ripple | not measured | 3.1 mV |
| vcn, vcp locked | | 1.077 V, 0.933 V |

Run: `make run-sf-fs` on commit 761ac34, 2,521 s of CPU for both corners. fs locked and read every test hit right. sf failed. Its chain delay rose from 4.2 ns to 8.4 ns under boost by 0.33 us, then stepped to 10.75 ns in one period as vcp left its rail, and the edges that followed no longer reached tap 32 in step with tap 0: the loop restarted at about 0.35 us and was still reacquiring when the test hits came (two tap 0 edges went in during the restart without reaching tap 32, so the count-paired delays after it read a period long, 14 to 21 ns). The figure script refused the run because the edge counts no longer paired up. The windup clamp of the OTA reduced this step at slow_cold (a 575 ps overshoot where the first cut had 3.2 ns) but not enough at sf, where the NMOS starve is slow and vcn must fall furthest while vcp sits at its rail. R17 stays open at sf.
