# Mismatch of the TDC core

The TDC line is simulated alone, with fixed-seed mismatch, at the control voltage where it is locked: `tdc_core` (input dummy, 16 units, output dummy, 17 latches and the stop tree) with vcp from the channel's `bias_gen`. The bench is `benches/core.sp`, and its measuring part is `benches/core_measure.inc`, which takes the control voltage that the source `vcn` holds and can therefore follow any trim.

## Bench

- **Lock control.** A secant on the logarithm of the delay from tap 0 to tap 16 trims vcn until the 16 units span 5 ns within 10 ps, which is where a line equal to the DLL chain is locked (half a reference period). It starts from the corner's lock point without mismatch. Every point runs at 20 ps steps, and the last one is also the unit-delay run.
- **Unit delays.** One rising edge runs down the extracted line, and unit k is the time from tap k-1 to tap k at vdd/2. The bin is their mean.
- **Stop skew.** The spread of the stop's vdd/2 crossing over the latch clock pins. The channel's configuration extracts the core with capacitance only, so the 17 pins are the one node `stop` and the figure reads 0 by construction. The spread with wire resistance is held by the core's own configuration (see the layout note, section on the stop tree), at 1.0 to 1.4 ps.
- **Latch sampling points.** A row of seventeen `sample_latch` instances (schematic), each with its own mismatch, shares one clock. Every latch input is a stiff piecewise-linear source that rises along the shape of the extracted core's tap 8, and the clock follows the core's stop at its clock pins. Both shapes are taken from the unit-delay run of the same sample, as the edge's 20, 50 and 80 % points, with the ends drawn on to the rails along the slope of their own half. A source is not kicked by its latch, so the offset of a test is exactly the distance between the two sources' vdd/2 points. The latches start at 0 and are tested at the first clock, are set to 1 by a 0.6 ns clock pulse, and are tested again at the third clock. Each test is read 1.1 ns after its clock. The channel allows half a reference period, but the set pulse fixes the held value of the second test, so a longer hold only buys time for latches probed within a fraction of a ps of their boundary, and reads still between 20 and 80 % of vdd at 1.1 ns are counted in the log. Both points of every latch are bisected in the same runs, from a bracket 64 ps either side of the corner's points without mismatch (about six sigma of the latch spread), until every interval is 2 ps or less with a reading on each side. That takes six runs, and the point is the middle of the interval, to 1 ps. A side never read moves out by 128 ps once the interval has closed, and a closed interval is parked 60 ps late for the rest of the search, because a latch probed at its boundary regenerates slowly and fills the run with small time steps. The latch runs take steps of up to 100 ps, which only the quiet holds reach.

The row replaces seventeen whole slices, which cost about 200 devices more and kicked their own taps by 1 to 5 ps near the boundary. The stiff source leaves that kick out of the sampling point, and the row latches carry no extracted wiring.

The taps are probed inside the core as `xcore.t0` to `xcore.t16`, which the drawn core carries as labels. The core's latches are given a `.nodeset` of 0 and the row's an `.ic` of 0, because a latch left to the operating point can settle mid-rail and send every analysis into gmin stepping. The bias loop's nodes have `.nodeset` guesses at each corner, told apart by vdd, and the deck uses KLU.

## Figures

Each run is one mismatch sample and prints:

| Figure | Meaning |
|---|---|
| `vcn_core_v`, `vcp_core_v` | control voltages at the trimmed point |
| `bin_ps` | mean unit delay at the trimmed point |
| `unit_sigma_pct` | sample standard deviation (n-1) of the 16 unit delays over their mean |
| `unit_worst_pct` | largest deviation of a unit from the mean, over the mean |
| `latch_sigma_ps` | sample standard deviation of the 17 sampling points, each the mean of its two held values |
| `latch_worst_ps` | largest deviation of a sampling point from the mean of the 17 |
| `latch_mean_ps` | mean sampling point, positive when the tap may cross after the clock |
| `history_ps` | largest shift of a sampling point between holding 1 and holding 0 |
| `history_mean_ps` | mean of that shift over the 17 latches, holding 1 less holding 0 |
| `stop_skew_ps` | spread of the stop over the latch clock pins |
| `latch_resolution_ps` | widest final interval of any latch (the point is its middle) |
| `tap_rise_ps`, `clock_rise_ps` | 20 to 80 % rise of the core's tap 8 and stop, as copied to the row |

The log also lists each unit delay and each latch's two sampling points.

The rows in `signoff/dll_tdc.toml` hold the plan's budgets at 10 samples at each locked corner, every sample on its own: worst unit at most 4 %, unit sigma at most 4 %, worst latch at most 10 ps, latch sigma at most 10 ps, history shift at most 10 ps and stop skew at most 10 ps.

## Results

### Without mismatch

One run at each locked corner, both lines extracted (`signoff sim signoff/dll_tdc.toml core --corner X --samples 0 -j 1`). The typical run used the deck as committed except for its lock start (0.994 V, two trim points). The slow_cold and fast_hot runs came before the corner's bias guesses, lock starts and latch brackets were set from them: they bisected from a 96 ps bracket at 20 ps steps, in seven latch runs.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `vcn_core_v` (V) | 0.9942 | 1.0669 | 0.9814 |
| `vcp_core_v` (V) | 0.8643 | 0.4402 | 1.3526 |
| `bin_ps` | 312.49 | 312.46 | 312.31 |
| `unit_sigma_pct` | 0.18 | 0.12 | 0.23 |
| `unit_worst_pct` | 0.41 | 0.33 | 0.46 |
| `tap_rise_ps` | 258.6 | 157.7 | 326.5 |
| `clock_rise_ps` | 144.7 | 205.7 | 119.5 |
| sampling point holding 0 / 1 (ps) | 8 / 8 | 30.4 / 38.6 | 4.1 / 6.4 |
| `history_ps` | 0 | 8.25 | 2.25 |
| `stop_skew_ps` | 0 | 0 | 0 |

Without mismatch the unit spread (0.1 to 0.2 % sigma) comes from the drawn line, where the units near its ends see slightly different wiring. Every latch of the row is alike, so the latch figures other than the mean and the history shift read 0. The typical point was also bisected from a 96 ps bracket at 20 ps steps, which gave 7.9 ps holding 0 and 7.1 ps holding 1 at 0.75 ps resolution, within the 1 ps resolution of the committed search.

### Mismatch samples

SAMPLES

## CPU time

The budget is 75 s of CPU a run, setup included, because CI runs 10 samples at each of the three locked corners. The figures are the user and system time of `/usr/bin/time -v signoff sim signoff/dll_tdc.toml core --corner X --samples 0 -j 1`.

| Run | CPU |
|---|---|
| Bench with 17 whole slices in the latch row, schematic core, typical | 203 to 214 s (earlier branch) |
| Row of `sample_latch` cells, extracted core, 96 ps bracket, slow_cold | 304 s |
| Same, fast_hot | 221 s |
| Same, typical | 156 s |
| 32 ps bracket, 50 ps steps in the latch runs, typical | 85.5 s |

In a plain ngspice run of one typical deck, setting up the circuit took about 28 s of the total, the first operating point 0.5 s once the latch nodesets were in (6 s of gmin stepping before), and a 6.5 ns transient of the line 7 s with KLU (9.5 s with the default solver). Setup grows faster than the device count: the core alone set up in 13 s and the row alone in 6 s, but both together in 30 s. The last typical run spent about 30 s in setup, 12 s in two lock points, 6 s in the unit-delay run and about 35 s in five latch runs. With the lock start moved to the typical point, one lock point is saved, which brings a run without mismatch to about 79 s, still over the budget. A mismatch sample takes two or three lock points, and a latch outside its bracket adds five latch runs.


## Not run

- The core with wire resistance. The channel's configuration extracts it with capacitance only, so the stop skew here reads 0.
- The tap kick. The row's sources are stiff, so a deciding latch cannot move its own input as it does in the line.
- The crossed corners and temperatures other than each corner's own.
- The behavioural model, which is to take these figures from the same measurement.
