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

Run: `make run-powerup CORNERS=slow_cold` on commit 0822af0, 1,575 s of CPU. The hold held run low until vcn was at vdd, and the acquisition that followed was the same as from enable, 210 ns later. The loop was still settling through the phase window (132 ps at its start, 50 ps at its end), which is the slow_cold tail described under the top bench in `signoff/pending`. That deck also read the code at 27.5 ns, where a run from enable reads with en low. It read 00010110000000000, because at power-up the stop path is not biased and the latches keep their power-up states until ready rises (M8 of the design review). En is never low in this run, so that read was taken out of the power-up deck afterwards.

The power-up run at typical and fast_hot has not been made yet.
