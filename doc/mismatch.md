# Mismatch of the TDC core

The TDC line is simulated alone, with fixed-seed mismatch, at the control voltage where it is locked: `tdc_core` (input dummy, 16 units, output dummy, 17 latches and the stop tree) with vcp from the channel's `bias_gen`. The bench is `benches/core.sp`, and its measuring part is `benches/core_measure.inc`, which takes the control voltage that the source `vcn` holds and can therefore follow any trim.

## Bench

- **Lock control.** A secant on the logarithm of the delay from tap 0 to tap 16 trims vcn until the 16 units span 5 ns within 5 ps, which is where a line equal to the DLL chain is locked (half a reference period). It starts from the corner's lock point without mismatch. Every point runs at 20 ps steps.
- **Unit delays.** One rising edge runs down the extracted line, and unit k is the time from tap k-1 to tap k at vdd/2. The bin is their mean.
- **Stop skew.** The spread of the stop's vdd/2 crossing over the latch clock pins. The channel's configuration extracts the core with capacitance only, so the 17 pins are the one node `stop` and the figure reads 0 by construction. The spread with wire resistance is held by the core's own configuration (see the layout note, section on the stop tree), at 1.0 to 1.4 ps.
- **Latch sampling points.** A row of seventeen `sample_latch` instances (schematic), each with its own mismatch, shares one clock. Every latch input is a stiff piecewise-linear source that rises along the shape of the extracted core's tap 8, and the clock follows the core's stop at its clock pins. Both shapes are taken from the unit-delay run of the same sample, as the 0, 5, 20, 50, 80, 95 and 100 % points of the edge, with the ends drawn on linearly to the rails. A source is not kicked by its latch, so the offset of a test is exactly the distance between the two sources' vdd/2 points. The latches start at 0 and are tested at the first clock, are set to 1 by a 0.6 ns clock pulse, and are tested again at the third clock. Tests keep the clock high 2.5 ns, as in the channel, and read the latch 2.3 ns after its clock. Both points of every latch are bisected in the same runs, from a 32 ps bracket around the corner's points without mismatch, until every interval is 1 ps or less with a reading on each side. A side never read moves out by 32 ps once the interval has closed.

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
| `latch_resolution_ps` | widest final interval of any latch |
| `tap_rise_ps`, `clock_rise_ps` | 20 to 80 % rise of the core's tap 8 and stop, as copied to the row |

The log also lists each unit delay and each latch's two sampling points.

The rows in `signoff/dll_tdc.toml` hold the plan's budgets at 10 samples at each locked corner, every sample on its own: worst unit at most 4 %, unit sigma at most 4 %, worst latch at most 10 ps, latch sigma at most 10 ps, history shift at most 10 ps and stop skew at most 10 ps.

## Results

RESULTS

## CPU time

CPU

## Not run

- The extracted core. It is not drawn yet, so every figure here is from the schematic, with its estimated wire loads.
- The crossed corners and temperatures other than each corner's own.
- The behavioural model, which is to take these figures from the same measurement.
