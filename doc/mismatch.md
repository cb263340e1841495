# Mismatch of the TDC core

The TDC line is simulated alone, with fixed-seed mismatch, at the control voltage where it is locked: `tdc_core` (input dummy, 16 units, output dummy, 17 latches and the stop tree) with vcp from the channel's `bias_gen`. The bench is `benches/core.sp`, and its measuring part is `benches/core_measure.inc`, which takes the control voltage that the source `vcn` holds and can therefore follow any trim.

## Bench

- **Lock control.** A secant on the logarithm of the delay from tap 0 to tap 16 trims vcn until the 16 units span 5 ns within 2.5 ps, which is where a line equal to the DLL chain is locked (half a reference period). Every point runs at 20 ps steps.
- **Unit delays.** One rising edge runs down the line, and unit k is the time from tap k-1 to tap k at vdd/2. The bin is their mean.
- **Stop skew.** The spread of the stop's vdd/2 crossing over the latch clock pins. On the schematic every pin is the core's `stop` node, so it reads 0 by construction.
- **Latch sampling points.** Seventeen `tdc_slice` instances beside the core, each fed by its own source, share one clock through a copy of the clock tree's last two stages. Separate instances draw their own mismatch. One clock period sets the held value, and the next one tests it. The sampling point is the tap's vdd/2 crossing less the clock's at the boundary between reading 0 and 1, bisected to 1 ps for the latch holding 0 and holding 1, in the same runs. Tests keep the clock high 2.5 ns, as in the channel, and read the latch 2.3 ns after its clock.

Near its boundary a latch kicks its own tap by 1 to 5 ps as it decides, so the tap crossing is taken from the source time plus the slice's own delay, measured in a run with every edge 60 ps ahead of the clock. The shared clock's crossing also moves by up to about 1 ps from run to run with the latches' states, and the interval of a latch is therefore reported with the clock crossing of the runs that bound it (`latch_resolution_ps`).

The taps are probed inside the core as `xcore.t0` to `xcore.t16`, so the drawn core must carry these labels for the bench to run on the extracted netlist. The latch row uses only the ports of `tdc_slice`.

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

The log also lists each unit delay and each latch's two sampling points.

The rows in `signoff/dll_tdc.toml` hold the plan's budgets at 10 samples at each locked corner: unit sigma at most 4 %, latch sigma at most 10 ps and stop skew at most 10 ps. The worst unit (4 %), the worst latch (10 ps) and the history shift (10 ps) are printed as stretch rows and gate nothing, because they miss today.

## Results

RESULTS

## CPU time

CPU

## Not run

- The extracted core. It is not drawn yet, so every figure here is from the schematic, with its estimated wire loads.
- The crossed corners and temperatures other than each corner's own.
- The behavioural model, which is to take these figures from the same measurement.
