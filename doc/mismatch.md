# Mismatch of the TDC core

The TDC line is simulated alone, with fixed-seed mismatch, at the control voltage where it is locked: `tdc_core` (input dummy, 16 units, output dummy, 17 latches and the stop tree) with vcp from the channel's `bias_gen`. The runs are part of the model bench (`benches/model_bench.py`, described in doc/model.md), which calls the two functions of `benches/core.py` at the corner's header and netlist: `benches/core_line.sp` measures the line and the stop, and `benches/core_latch.sp` measures the sampling points of a row of latches with the edge shapes that the line deck printed. A sampled run finds the line's own lock control as below. A plain run takes the control from the model bench's trim of the DLL chain instead and runs the line once there.

## Bench

- **Lock control (sampled runs).** A secant on the logarithm of the delay from tap 0 to tap 16 trims vcn until the 16 units span 5 ns within 10 ps, which is where a line equal to the DLL chain is locked (half a reference period). It starts from the corner's lock point without mismatch and always takes at least two points, which the model uses as its delay table. Every point runs at 20 ps steps, and the last one is also the unit-delay run.
- **Unit delays.** One rising edge runs down the extracted line, and unit k is the time from tap k-1 to tap k at vdd/2. The bin is their mean.
- **Stop skew.** The spread of the stop's vdd/2 crossing over the latch clock pins. The channel's configuration extracts the core with capacitance only, so the 17 pins are the one node `stop` and the figure reads 0 by construction. The spread with wire resistance is held by the core's own configuration, at 1.0 to 1.4 ps (Drawn TDC core, "Sign-off of the core").
- **Latch sampling points.** A row of seventeen `sample_latch` instances (schematic), each with its own mismatch, shares one clock. The row is a deck of its own, so the quiet core does not load its runs. It draws its mismatch from the sample's seed plus 100,000, written into its copy of the header, because with the same seed its latches would repeat the draws of the line deck's first devices (ngspice keeps the first seed option it reads, so a second option line is not enough). Every latch input is a stiff piecewise-linear source that rises along the shape of the extracted core's tap 8, and the clock follows the core's stop at its clock pins. Both shapes are taken from the unit-delay run of the same sample, as the edge's 20, 50 and 80 % points, with the ends drawn on to the rails along the slope of their own half. A source is not kicked by its latch, so the offset of a test is exactly the distance between the two sources' vdd/2 points.

The latches start at 0 and are tested at the first clock, are set to 1 by a 0.6 ns clock pulse, and are tested again at the third clock. Tests keep the clock high 2.5 ns, as the channel's half reference period does, and are read 2.3 ns after the clock. A read still between 20 and 80 % of vdd is counted in the log, and it reads as the value the latch held. Both points of every latch are bisected in the same runs, from a bracket 64 ps either side of the corner's points without mismatch (about six sigma of the latch spread), until every interval is 2 ps or less with a reading on each side. That takes six runs, and the point is the middle of the interval, to 1 ps. A side never read moves out by 128 ps once the interval has closed, and a closed interval is parked 60 ps late for the rest of the search, because a latch probed at its boundary regenerates slowly and fills the run with small time steps. The latch runs take steps of up to 50 ps, which only the quiet holds reach.

The row replaces seventeen whole slices, which cost about 200 devices more and kicked their own taps by 1 to 5 ps near the boundary. The stiff source leaves that kick out of the sampling point, and the row latches carry no extracted wiring.

The taps are probed inside the core as `xcore.t0` to `xcore.t16`, which the drawn core carries as labels. The core's latches are given a `.nodeset` of 0 and the row's an `.ic` of 0, because a latch left to the operating point can settle mid-rail and send every analysis into gmin stepping. The bias loop's nodes have `.nodeset` guesses at each corner, told apart by vdd, and both decks use KLU. The command runs ngspice with signoff's own settings (`ngbehavior=hsa`, one thread) and fails when a deck fails or leaves out a figure, a unit delay, a sampling point or an edge shape.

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
| `start_offset_ps` | the core's part of the start offset: start pin to tap 0 less stop source to the latch clocks |
| `latch_resolution_ps` | widest final interval of any latch (the point is its middle) |
| `tap_rise_ps`, `clock_rise_ps` | 20 to 80 % rise of the core's tap 8 and stop, as copied to the row |

The log also lists each unit delay and each latch's two sampling points.

The rows in `signoff/dll_tdc.toml` hold the plan's budgets at 10 samples at each locked corner, every sample on its own: worst unit at most 4 %, unit sigma at most 4 %, worst latch at most 10 ps, latch sigma at most 10 ps, and history shift at most 10 ps. The stop skew is printed but has no row here, because this configuration extracts the core with capacitance only and every clock pin is then the one node `stop`. The stop's spread with wire resistance is the `stop_spread` row of `signoff/tdc_core.toml`.

## Results

### Without mismatch

One run at each locked corner, both lines extracted (`signoff sim signoff/dll_tdc.toml core --corner X --samples 0 -j 1`). Every run used the committed deck.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `vcn_core_v` (V) | 0.9942 | 1.0670 | 0.9810 |
| `vcp_core_v` (V) | 0.8644 | 0.4401 | 1.3529 |
| `bin_ps` | 312.53 | 312.40 | 312.76 |
| `unit_sigma_pct` | 0.18 | 0.11 | 0.23 |
| `unit_worst_pct` | 0.41 | 0.31 | 0.46 |
| `tap_rise_ps` | 258.6 | 157.6 | 327.2 |
| `clock_rise_ps` | 144.7 | 205.7 | 119.6 |
| sampling point holding 0 / 1 (ps) | 8.9 / 8.1 | 31.4 / 41.6 | 3.1 / 7.4 |
| `history_ps` | 0.8 | 10.2 | 4.3 |
| `stop_skew_ps` | 0 | 0 | 0 |

Without mismatch the units still spread by 0.1 to 0.2 % sigma. The extracted line bows: at typical unit 1 takes 311.3 ps and units 7 and 10 take 313.3 ps, and the cause was not traced. Every latch of the row is alike, so the latch spread reads 0 and only the mean and the history shift are figures here.

The search settings move the points by more than their resolution at slow_cold. The same corner bisected to 0.75 ps at 20 ps steps with seven-point edges gave 30.4 and 38.6 ps, and a search that read the latches 1.1 ns after the clock with steps of up to 100 ps gave 29.4 and 47.6 ps. At slow_cold the latch is slow to resolve: even at 2.3 ns, 34 of the search's 204 reads were between 20 and 80 % of vdd, and an undecided latch reads as the value it held, which inflates the history shift. At typical the three settings agreed within 1.5 ps (7.9 and 7.1 ps, 8.4 and 8.6 ps, 6.9 and 6.1 ps).

### Mismatch samples

Ten fixed-seed samples at each locked corner, both lines extracted, from the single-deck bench that had the latch row and the core in one circuit (the row then drew other mismatch than it does now):

    signoff sim signoff/dll_tdc.toml core --corner typical --samples 10 -j 2 --out build/runs/core_typ10
    signoff sim signoff/dll_tdc.toml core --corner slow_cold --samples 10 -j 1 --out build/runs/core_sc10
    signoff sim signoff/dll_tdc.toml core --corner fast_hot --samples 10 -j 1 --out build/runs/core_fh10

Every sample ran to the end. The tables list every sample as printed, with the number of lock points and latch runs it took. The history shift is the difference of two midpoints on 2 ps grids, so it moves in steps of 2 ps around the difference of the corner's two starting points (0.8, 8.2 and 2.3 ps).

Typical:

| Sample | vcn (V) | vcp (V) | bin (ps) | unit sigma (%) | unit worst (%) | latch mean (ps) | latch sigma (ps) | latch worst (ps) | history (ps) | stop skew (ps) | lock points | latch runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0154 | 0.8688 | 312.04 | 3.45 | 8.26 | 3.91 | 10.41 | 21.59 | 2.80 | 0 | 2 | 6 |
| 2 | 0.9987 | 0.8661 | 312.62 | 4.19 | 9.40 | 8.91 | 11.06 | 22.41 | 3.20 | 0 | 2 | 6 |
| 3 | 1.0086 | 0.8658 | 312.49 | 5.02 | 11.92 | 7.74 | 11.97 | 23.24 | 3.20 | 0 | 2 | 6 |
| 4 | 0.9819 | 0.8561 | 312.03 | 5.84 | 12.44 | 8.91 | 16.46 | 29.59 | 3.20 | 0 | 2 | 6 |
| 5 | 1.0144 | 0.8680 | 312.41 | 4.29 | 8.30 | 11.15 | 13.47 | 33.65 | 2.80 | 0 | 3 | 6 |
| 6 | 1.0152 | 0.8705 | 312.42 | 4.34 | 6.95 | 7.97 | 11.13 | 19.47 | 3.20 | 0 | 3 | 6 |
| 7 | 1.0004 | 0.8699 | 312.45 | 4.00 | 6.50 | 7.79 | 17.27 | 30.71 | 2.80 | 0 | 2 | 6 |
| 8 | 1.0055 | 0.8689 | 312.52 | 4.06 | 6.65 | 3.44 | 11.33 | 23.06 | 2.80 | 0 | 2 | 6 |
| 9 | 0.9942 | 0.8652 | 312.36 | 5.73 | 15.54 | 11.79 | 15.16 | 40.71 | 4.80 | 0 | 1 | 6 |
| 10 | 0.9547 | 0.8418 | 312.56 | 5.52 | 16.10 | 12.32 | 13.25 | 27.82 | 2.80 | 0 | 3 | 6 |

slow_cold:

| Sample | vcn (V) | vcp (V) | bin (ps) | unit sigma (%) | unit worst (%) | latch mean (ps) | latch sigma (ps) | latch worst (ps) | history (ps) | stop skew (ps) | lock points | latch runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0923 | 0.4466 | 312.77 | 3.32 | 7.40 | 30.62 | 8.51 | 14.88 | 12.20 | 0 | 3 | 6 |
| 2 | 1.0735 | 0.4414 | 312.46 | 3.93 | 8.81 | 34.91 | 10.97 | 21.41 | 14.20 | 0 | 3 | 6 |
| 3 | 1.0835 | 0.4414 | 312.52 | 5.41 | 14.02 | 34.62 | 10.28 | 23.12 | 14.20 | 0 | 3 | 6 |
| 4 | 1.0484 | 0.4250 | 312.49 | 5.84 | 13.17 | 40.44 | 13.20 | 26.06 | 14.20 | 0 | 3 | 6 |
| 5 | 1.0853 | 0.4433 | 312.47 | 3.89 | 6.84 | 38.15 | 11.17 | 26.65 | 12.20 | 0 | 3 | 6 |
| 6 | 1.0882 | 0.4472 | 312.53 | 4.30 | 7.97 | 34.09 | 10.26 | 17.59 | 18.20 | 0 | 3 | 6 |
| 7 | 1.0741 | 0.4479 | 312.44 | 4.05 | 6.73 | 35.32 | 14.75 | 24.18 | 10.20 | 0 | 3 | 6 |
| 8 | 1.0771 | 0.4448 | 312.45 | 4.07 | 6.94 | 30.56 | 11.24 | 23.06 | 14.20 | 0 | 3 | 6 |
| 9 | 1.0670 | 0.4403 | 312.73 | 5.96 | 15.98 | 37.74 | 14.21 | 37.76 | 12.20 | 0 | 1 | 6 |
| 10 | 1.0295 | 0.4090 | 312.56 | 5.72 | 16.88 | 40.91 | 12.26 | 25.41 | 14.20 | 0 | 2 | 6 |

fast_hot:

| Sample | vcn (V) | vcp (V) | bin (ps) | unit sigma (%) | unit worst (%) | latch mean (ps) | latch sigma (ps) | latch worst (ps) | history (ps) | stop skew (ps) | lock points | latch runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0028 | 1.3588 | 311.99 | 2.87 | 7.54 | 2.60 | 9.93 | 22.65 | 4.30 | 0 | 2 | 6 |
| 2 | 0.9829 | 1.3547 | 312.46 | 3.99 | 9.14 | 7.07 | 9.51 | 21.82 | 4.30 | 0 | 2 | 6 |
| 3 | 0.9947 | 1.3555 | 312.35 | 3.96 | 8.47 | 5.07 | 11.09 | 19.82 | 4.30 | 0 | 2 | 6 |
| 4 | 0.9658 | 1.3441 | 312.37 | 4.89 | 10.41 | 7.13 | 14.23 | 25.12 | 4.30 | 0 | 2 | 6 |
| 5 | 1.0014 | 1.3575 | 312.41 | 4.15 | 8.14 | 8.25 | 12.35 | 31.00 | 4.30 | 0 | 3 | 6 |
| 6 | 1.0012 | 1.3597 | 311.99 | 4.00 | 7.03 | 6.19 | 10.32 | 16.94 | 4.30 | 0 | 2 | 6 |
| 7 | 0.9858 | 1.3569 | 312.41 | 3.41 | 6.58 | 5.66 | 15.38 | 28.59 | 4.30 | 0 | 2 | 6 |
| 8 | 0.9911 | 1.3578 | 312.38 | 3.18 | 6.19 | 2.43 | 9.55 | 17.82 | 4.30 | 0 | 2 | 6 |
| 9 | 0.9810 | 1.3543 | 311.84 | 4.76 | 12.90 | 8.90 | 13.68 | 37.35 | 4.30 | 0 | 1 | 6 |
| 10 | 0.9394 | 1.3316 | 312.55 | 4.65 | 13.23 | 8.72 | 12.18 | 26.47 | 4.30 | 0 | 3 | 6 |

| Row (limit) | typical | slow_cold | fast_hot | Verdict |
|---|---|---|---|---|
| Worst unit (4 %) | 6.50 to 16.10 | 6.73 to 16.88 | 6.19 to 13.23 | missed in every sample |
| Unit sigma (4 %) | 3.45 to 5.84 | 3.32 to 5.96 | 2.87 to 4.89 | missed in 8, 7 and 5 samples |
| Worst latch (10 ps) | 19.5 to 40.7 | 14.9 to 37.8 | 16.9 to 37.4 | missed in every sample |
| Latch sigma (10 ps) | 10.4 to 17.3 | 8.5 to 14.8 | 9.5 to 15.4 | missed in 10, 9 and 7 samples |
| History shift (10 ps) | 2.8 to 4.8 | 10.2 to 18.2 | 4.3 | missed in every slow_cold sample |
| Stop skew (10 ps) | 0 | 0 | 0 | met, by construction |

The unit spread is far above the plan's 4 % worst unit: the sigma of the 16 unit delays is 3 to 6 % at every corner, and the worst unit lands 2 to 3 sigma out. The latch sampling points spread by 10 to 17 ps sigma against a 10 ps budget for the worst latch. Both come from device mismatch in the drawn unit and the schematic latch at their present sizes; the bench does not change them. signoff labels these rows "on the schematic" because `sample_latch` and the OTA are library cells with no layout; the core itself is the extracted netlist in every run.


### In the sign-off run

The CI command (`make test` on a fresh clone of commit b2f9119) runs the same rows with ten samples at each locked corner, with the line and the latch row as two decks. Its unit figures agree within 0.02 % with those of the single-deck bench on commit 04e757b, whose samples had the same seeds. The latch row now draws from its own seed, so its figures are new samples. The ranges over the ten samples:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| worst unit (%) | 6.95 to 13.12 | 6.79 to 14.40 | 5.87 to 9.51 |
| unit sigma (%) | 4.27 to 5.36 | 4.26 to 5.43 | 3.27 to 4.54 |
| worst latch (ps) | 14.35 to 46.65 | 13.29 to 36.24 | 11.53 to 42.53 |
| latch sigma (ps) | 8.85 to 20.56 | 7.44 to 16.19 | 8.21 to 18.15 |
| history (ps) | 2.80 to 4.80 | 10.20 to 16.20 | 4.30 |

The 30 samples took 26.3 minutes of ngspice time, 53 s a sample on average (23.2 minutes in the sign-off run of commit 7cbfa12, with the same decks but for the generator's guesses, now shared with startup and noise).

## CPU time

The budget is 75 s of CPU a run, setup included, because CI runs 10 samples at each of the three locked corners. The figures are the user and system time of `/usr/bin/time -v signoff sim signoff/dll_tdc.toml core --corner X --samples 0 -j 1`, or of `--samples 2 -j 2` divided by two.

| Deck | Run | CPU |
|---|---|---|
| 17 whole slices in the latch row, schematic core | typical, no mismatch | 203 to 214 s |
| Row of `sample_latch` cells, extracted core, 96 ps bracket to 0.75 ps, before the latch nodesets | slow_cold, fast_hot, no mismatch | 304 s, 221 s |
| Same, with the latch nodesets and KLU | typical, no mismatch | 156 s |
| 32 ps bracket to 1 ps, 50 ps steps | typical, no mismatch | 85.5 s |
| 32 ps bracket to 2 ps, reads at 1.1 ns, 100 ps steps, lock run reused | typical, two samples | 81.4 s a sample |
| Committed deck | typical, slow_cold, fast_hot, no mismatch | 66.6 s, 67.1 s, 48.8 s |
| Single deck, as in the runs above | typical, slow_cold, fast_hot, ten samples each | 98.3 s, 104.2 s, 91.8 s a sample |
| Line and latch row as two decks (committed) | typical, no mismatch | 22.6 s of ngspice time (14.1 s line, 8.5 s row), 26 s for the whole `signoff sim` |
| Line and latch row as two decks (committed) | slow_cold, fast_hot, two samples each | 52.2 s and 42.3 s, 35.2 s and 46.7 s of ngspice time a sample |

In a plain ngspice run of one typical deck, setting up the circuit took 22 to 25 s, the first operating point 0.5 s once the latch nodesets were in (6 s of gmin stepping before), and a 6 ns lock point about 7 s with KLU (9.5 s with the default solver). Setup grows faster than the device count: the core alone set up in 13 s and the row alone in 6 s, but both together in 25 s. The latch runs grow as the search closes in, from about 220 time points in the first run to about 670 in the last, because latches probed within a few ps of their boundary regenerate slowly. A latch whose interval has closed is therefore parked away from its boundary.

A mismatch sample takes one to three lock points (about 7 s each) where a run without mismatch takes one, and its latch runs are longer because the 17 latches decide at different times. The 10-sample runs above took 983 s of CPU at typical, 1,042 s at slow_cold and 918 s at fast_hot (user and system time of the whole `signoff sim`), so 92 to 104 s a sample, against the 75 s budget, and the sign-off run of commit d723e25 took 62.1 minutes of ngspice time for its 30 samples. In that single deck the six latch runs took about 84 s of a 112 s fast_hot sample, because the idle core's 18 slices were solved at every time point. With the row in a deck of its own its six runs take 8 to 26 s.

## Not run

- The core with wire resistance. The channel's configuration extracts it with capacitance only, so the stop skew here reads 0.
- The tap kick. The row's sources are stiff, so a deciding latch cannot move its own input as it does in the line.
- Mismatch at the crossed corners, and temperatures other than each corner's own. The core without mismatch at the crossed corners is in doc/crossed_corners.md.
- The behavioural model, which is to take these figures from the same measurement.
