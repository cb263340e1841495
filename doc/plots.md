# Plots for the datasheet

The datasheet's three plots are PNG files in `doc/`, drawn by `benches/plots.py` from the run folders that `signoff sim` leaves. The two transistor-level runs are the benches `unit_delay` and `top_lock` of `runs/plots.toml`, which includes `signoff/dll_tdc.toml`, so both lines use the extracted slice and core from `make layout` and every other block its schematic. The third plot reads the log of one model bench run. `make plots` runs both benches and draws the first two plots. `make plot-linearity LOG=...` draws the third from a model bench log. The script stops with a message naming the file and line when a run folder, a file or a line it reads is missing or garbled, and `tests/test_plots.py` holds it to that.

## Unit delay against vcn (`doc/unit_delay.png`)

The plot gives the unit delay of the DLL chain (the 32-unit delay over 32) against vcn, with vcp set by the channel's bias generator at each point, at typical, slow_cold and fast_hot. The dashed line is the locked unit, 312.5 ps.

The deck, `runs/unit_delay.sp`, is the trim chain of `benches/lock_point.inc` with `benches/bias_bench.inc`, as in `benches/model_trim.sp`: the drawn 34-slice chain, the TDC line's units and the stop unit as load on both control voltages, vcn from a source and vcp from `bias_gen`. The lock search of `lock_point.inc` runs first. The sweep then steps vcn from 0.6 V to vdd in 25 mV steps, with vdd itself as the last point. Each point sends one rising edge into the chain and takes the time from tap 0 to tap 32 at half the supply. A point where tap 32 is still low at the end of the 40 ns window (a unit over about 1.2 ns) is printed as such and left out of the plot.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Lock point from the search (vcn, vcp) | 0.996 V, 0.862 V | 1.068 V, 0.437 V | 0.982 V, 1.350 V |
| Unit delay at vcn = vdd | 133.3 ps | 201.1 ps | 119.1 ps |
| Slowest point plotted | 1114 ps at 0.800 V | 969 ps at 0.875 V | 1025 ps at 0.775 V |
| Points left out (tap 32 still low at 40 ns) | 0.600 to 0.775 V (8) | 0.600 to 0.850 V (11) | 0.600 to 0.750 V (7) |

At slow_cold vcp reaches its lower rail (5 mV) at vcn = 1.25 V, so above that only the pull-down still gets faster and the curve flattens near 200 ps. At fast_hot the 32 units at vdd come to 3.81 ns, the figure of the range bench's fastest-control row in the README.

Run on commit 217b9f7 with the command that `make plots` runs, `signoff sim runs/plots.toml unit_delay --corner typical,slow_cold,fast_hot -j 2 --out build/runs/plots/unit_delay`. The deck and its includes have not changed since, but the slice has been redrawn (the unit's first-stage NMOS switch and the latch's input inverter, doc/failures/unit-and-latch-mismatch.md), which moves the lock points by up to 14 mV on vcn (the trim of the sign-off run of 63f900f: 1.003, 1.068 and 0.996 V), and the plot has not been made again. ngspice took 1460 s (typical), 1544 s (slow_cold) and 1441 s (fast_hot), and the three runs took 48 minutes of wall time on two cores. The points that are left out run the whole 40 ns window, so they take the longest.

The plot does not cover:

- mismatch (the chain is the nominal extracted slice),
- slow_hot, or temperatures other than each corner's own,
- the falling edge through the chain,
- vcp moving with vcn in time, because each point takes vcp from the generator's operating point,
- the TDC line's unit, which the range bench holds within 1.5 % of the DLL unit.

## Lock transient (`doc/lock.png`)

The plot gives vcn, vcp and ready from en rising to the end of the run at typical, with no hits. The deck, `runs/top_lock.sp`, is written by `benches/top_deck.py` (`lock_deck`) with the channel, reference, enable and loads of `benches/top.sp`, and ends at 0.7 us. It runs the transient at the top deck's 50 ps steps and writes the four signals every 2 ns to `lock_wave.txt` in its run folder. The times of en and ready and the means of vcn and vcp over the last reference period are measured in the deck at full resolution.

| Figure | typical |
|---|---|
| en rising (half the supply) | 30.03 ns |
| vcn leaves vdd, after en | 0.17 us |
| vcn and vcp within 5 mV of their final values, after en | 0.33 us |
| ready rising, after en | 0.509 us |
| vcn, vcp over the last period | 0.997 V, 0.862 V |

During the 16-period hold vcn stays at vdd. It then falls in steps, one a reference period, and settles without a visible undershoot in the 2 ns samples. The ready time and the final control voltages agree with the top bench's figures in the README.

Run on commit 71faa39 with the command that `make plots` runs, `signoff sim runs/plots.toml top_lock --corner typical --out build/runs/plots/top_lock`, in 792 s of ngspice time on one core, and drawn by `benches/plots.py lock`. It has not been made again since the slice was redrawn; top at typical in the sign-off run of 63f900f reads ready 0.499 us after en and vcn, vcp 1.003 V, 0.856 V. The time axis starts at en rising as the deck measured it.

The plot does not cover other corners, the loop with hits, the external load, power-up with en high or a restart. The lock time of the specification is judged by the top bench from the tap edges, not from this plot.

## DNL and INL (`doc/linearity.png`)

The plot gives the DNL (bars) and INL (line) of bins 0 to 15 from the channel model's code density at one corner and mismatch sample, read from the `bin K:` lines of a model bench log. It is the sample with the worst |DNL| of the sign-off run's 30 (typical, sample 1): 0.152 LSB at bin 13, with a worst |INL| of 0.220 LSB. The worst |INL| of the 30 is 0.277 LSB, in slow_cold sample 7.

The log is that of the sign-off run of commit 63f900f (`bash .ci/run` on a fresh clone, `build/signoff/dll_tdc/spec/model/typical_sample_1/command.log`), and the plot was drawn from it with `make plot-linearity LOG=<clone>/build/signoff/dll_tdc/spec/model/typical_sample_1/command.log`. The legend takes the corner and sample from the log's folder and its `header.spice`.

The plot does not cover the other 29 samples, whose figures are in the datasheet, and it is the model's code density, not a transistor-level histogram. `tests/cases/model_linearity.log` is a hand-written log in the same line format, used only by the tests.

## Remaking the plots

    make plots
    make test
    make plot-linearity LOG=build/signoff/dll_tdc/spec/model/typical_sample_1/command.log

`make plots` runs the lock on one core in the background while the sweep takes two, so it uses three cores for about 50 minutes. Both targets install matplotlib with pip if it is missing, because CI does not have it.
