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

The model bench's plain run at each locked corner, part of the sign-off run (`signoff sim signoff/dll_tdc.toml model --corner X --samples 0` runs it alone): the core at the DLL chain's trim control, both lines extracted.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `vcn_core_v` (V) | 1.0028 | 1.0678 | 0.9962 |
| `vcp_core_v` (V) | 0.8570 | 0.4377 | 1.3384 |
| `bin_ps` | 309.15 | 309.59 | 309.21 |
| `unit_sigma_pct` | 0.13 | 0.08 | 0.19 |
| `unit_worst_pct` | 0.20 | 0.13 | 0.33 |
| `tap_rise_ps` | 279.3 | 180.1 | 342.8 |
| `clock_rise_ps` | 144.8 | 205.9 | 119.6 |
| sampling point holding 0 / 1 (ps) | 20.9 / 20.1 | 49.4 / 57.6 | 5.1 / 7.4 |
| `history_ps` | 0.8 | 8.2 | 2.3 |
| `stop_skew_ps` | 0 | 0 | 0 |

Without mismatch the units still spread by 0.08 to 0.19 % sigma, and the extracted line bows: at fast_hot unit 1 takes 308.3 ps and unit 7 310.2 ps; the cause was not traced. The core's mean unit is 0.9 to 1.1 % under the chain's at the same control (the `model_agreement` row). Every latch of the row is alike, so the latch spread reads 0 and only the mean and the history shift are figures here.

At slow_cold the latch is slow to resolve, and an undecided latch reads as the value it held, which inflates the history shift. On the latch with the 0.42 um input NMOS, the search settings moved the slow_cold points by more than their resolution (30.4 and 38.6 ps bisected to 0.75 ps at 20 ps steps, 29.4 and 47.6 ps read 1.1 ns after the clock at steps of up to 100 ps, against 31.4 and 41.6 ps with the committed settings), and even at 2.3 ns 34 of the search's 204 reads were between 20 and 80 % of vdd; at typical the three settings agreed within 1.5 ps. Those runs were not repeated on the present latch.

### Mismatch samples

Ten fixed-seed samples at each locked corner, both lines extracted, from `signoff sim signoff/dll_tdc.toml model --corner typical,slow_cold,fast_hot --samples 10` on the present circuits (the sign-off run makes the same samples). Ranges over the ten samples:

| Row (limit) | typical | slow_cold | fast_hot | Verdict |
|---|---|---|---|---|
| Worst unit (4 %) | 5.42 to 8.67 | 5.14 to 8.06 | 5.10 to 7.98 | missed in every sample |
| Unit sigma (4 %) | 2.91 to 4.94 | 2.71 to 4.55 | 2.86 to 4.65 | missed in 4, 2 and 1 samples |
| Worst latch (10 ps) | 9.1 to 20.6 | 10.5 to 23.9 | 7.6 to 21.1 | missed in 28 of 30 samples |
| Latch sigma (10 ps) | 5.3 to 7.8 | 5.5 to 9.5 | 4.9 to 7.3 | met |
| History shift (10 ps) | 2.8 to 5.2 | 10.2 to 16.2 | 2.3 to 4.3 | missed in every slow_cold sample |
| Stop skew (10 ps) | 0 | 0 | 0 | met, by construction |
| Drawn lines' worst DNL (0.3 LSB, `dnl_drawn`) | 0.163 to 0.250 | 0.169 to 0.246 | 0.149 to 0.235 | met |
| DNL of the sample (0.3 LSB, `dnl`) | 0.068 to 0.152 | 0.074 to 0.146 | 0.075 to 0.136 | met |

The unit's spread and the latch's came mostly from the devices whose thresholds are read against a slow edge. Before the unit's first-stage NMOS switch was widened from 0.42 to 0.8 um and the latch's input NMOS redrawn from 0.42 by 0.15 um to 0.55 by 0.25 um, the unit sigma was 3.3 to 5.4 % and the latch sigma 7.4 to 20.6 ps over the same seeds, and `dnl_drawn` went over 0.3 LSB in 18 of the 30 samples (doc/failures/unit-and-latch-mismatch.md). The sigma of one sample's 16 units is known only to about 18 %, and the extracted core's devices take their draws in the order of the extracted netlist, which moved with each redrawn slice: with the latch's input NMOS at 0.8 by 0.15 um the same seeds gave 2.3 to 3.7 % unit sigma, while 16 schematic units with either latch gave 3.5 % rms over six seeds (scratch decks, doc/failures/unit-and-latch-mismatch.md). The worst unit and the worst latch still miss: as the worst of 16 units and 17 latches, the plan's 4 % and 10 ps need sigmas near 1.7 % and 4.5 ps, below what the starves, the PMOS switches and the rest of the latch give at their sizes. signoff labels these rows "on the schematic" because `sample_latch` and the OTA are library cells with no layout; the core itself is the extracted netlist in every run.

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
- The core's own latches. The sampling points come from a row of schematic latches with draws of their own, not from the 17 latches inside the extracted core, and no run bisects the code transitions of the extracted core with its own latches and units together.
