# Crossed corners

The locked corners move both device types the same way, so none of them shows a bias loop that is stable only while NMOS and PMOS track. The crossed corners below put one type fast and the other slow, or set supply and temperature against the process.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_low_vdd | ff | 1.62 V | 125 C | typical |
| ss_high_vdd | ss | 1.98 V | -40 C | typical |
| ff_passives_high | ff | 1.98 V | 125 C | high |
| ss_passives_low | ss | 1.62 V | -40 C | low |

sf and fs are held in CI by `signoff/bias_crossed.toml`, which runs the ota bench there and holds `ota.pm_deg` to at least 55 degrees. `make crossed-bias` runs the ota and startup benches at all six corners from `runs/crossed.toml`, which adds the other four corners (from `runs/crossed_corners.toml`, which `runs/loop.toml` includes too) and the startup bench to that configuration:

```
make crossed-bias
```

## Results

All runs are on the schematic of the bias generator with the slice extracted.

| Corner | `ota.pm_deg` (limit 55 deg) | Crossover at lock, bare | vcn, vcp at lock | `ota.vcp_margin_mv` | `startup.settle_ns` (limit 200 ns) |
|---|---|---|---|---|---|
| sf | 84.8 deg | 9.9 MHz | 0.926 V, 0.782 V | 703 mV | 138.8 ns |
| fs | 87.3 deg | 12.3 MHz | 1.077 V, 0.933 V | 861 mV | 163.9 ns |
| ff_low_vdd | 90.0 deg | 6.1 MHz | 0.945 V, 0.969 V | 867 mV | 180.8 ns |
| ss_high_vdd | 79.2 deg | 16.2 MHz | 1.049 V, 0.846 V | 788 mV | 172.9 ns |
| ff_passives_high | 90.0 deg | 7.6 MHz | 0.982 V, 1.350 V | 1247 mV | 152.6 ns |
| ss_passives_low | 85.1 deg | 7.7 MHz | 1.068 V, 0.437 V | 380 mV | 181.0 ns |

Every figure in the table comes from `make crossed-bias JOBS=6` on commit 49ecfd7, whose bias generator and benches are unchanged since (ota and startup at all six corners, 2,985 s of CPU in all). Both benches find the corner's lock point first with the shared lock search. The ota bench met its 55 degree limit at every crossing, with 79.2 degrees at ss, 1.98 V, -40 C as the worst, and start-up settled within the 200 ns limit at every crossing, with 181.0 ns at ss, 1.62 V, -40 C with passives low as the worst. Nothing failed, so no case was added as a row beyond sf and fs, which `signoff/bias_crossed.toml` holds in CI.

The first cut of the OTA gave 36 degrees at fs without external load, and the cascode-compensated OTA as first ported to the stronger unit gave 9.3 degrees at fs with 2 pF (doc/failures/bias-loop-stronger-unit-margin.md). At sf vcp rests near 8 mV from vcn = 1.33 V up, and the sweep finds no crossover there.

These runs cover the bias generator only. The range and core benches and the whole channel at the same corners follow below.

## Range and unit match

`make crossed-blocks` ran the range bench and the core bench at the six corners above from the same `runs/crossed.toml`, which gives the core its layout as `signoff/dll_tdc.toml` does. Both lines are extracted with capacitance only (the slice and the core from `make layout`), and the bias generator and the pump copy that sets the floor are schematics. Each crossing runs at its own temperature only. The range rows of the locked corners run each corner at -40 and 125 C, and that sweep is not repeated here.

```
make crossed-blocks JOBS=2
```

| Corner | `range.fastest_ns` (at most 10 ns) | `range.slowest_ns` (over 10 ns) | DLL unit, TDC unit at the fastest control | `range.unit_match_pct` (at most 1.5 %) | vcp at the reset level | Pump floor on vcn |
|---|---|---|---|---|---|---|
| sf | 4.11 ns | over 14.97 ns | 128.5 ps, 127.6 ps | 0.74 % | 0.007 V | 0.080 V |
| fs | 5.15 ns | over 14.97 ns | 161.0 ps, 159.8 ps | 0.74 % | 0.723 V | 0.084 V |
| ff_low_vdd | 4.84 ns | over 14.97 ns | 151.2 ps, 150.0 ps | 0.79 % | 0.678 V | 0.098 V |
| ss_high_vdd | 4.12 ns | over 14.97 ns | 128.9 ps, 128.0 ps | 0.73 % | 0.005 V | 0.070 V |
| ff_passives_high | 3.81 ns | over 14.97 ns | 119.2 ps, 118.2 ps | 0.83 % | 1.001 V | 0.096 V |
| ss_passives_low | 6.44 ns | over 14.97 ns | 201.1 ps, 199.6 ps | 0.77 % | 0.005 V | 0.073 V |

Every crossing met both limits of the specification and the 1.5 % project row on the TDC unit. The longest delay at the fastest control is 6.44 ns at ss, 1.62 V, -40 C with passives low, inside the 7 ns target as well. At the pump floor not even tap 0 reached vdd/2 within the 15 ns window at any crossing, so the slowest figure is the window length, a lower bound. The TDC unit is 0.73 to 0.83 % faster than the DLL unit, and the locked corners read 0.77 to 0.83 % (README). At sf and at both ss crossings vcp sits on its lower rail at the reset level, as the ota bench found at sf from vcn = 1.33 V up.

## TDC core without mismatch

These runs were made with the core bench, which the model bench has since replaced. `make crossed-blocks` now runs the model bench without mismatch in its place, and a plain model run takes the line's control from a trim of the DLL chain, so its figures will differ slightly from the table below, which was not run again. The core bench trimmed vcn until the extracted 16-unit line spans 5 ns and measures the line, the stop and the latch row there. These runs have no mismatch (`--samples 0`, and every deck sets the kit's mismatch switch to 0). The seventeen row latches are then alike, and `latch_sigma_ps` and `latch_worst_ps` print about 1e-15 ps, which is no figure. The unit spread is only the bow of the extracted line, and the stop skew reads 0 by construction, because the core is extracted without wire resistance and every clock pin is the node `stop`. The figures that carry the corner are the lock point, the two sampling points of the latch, their shift with the held value, and the reads left undecided.

| Corner | vcn, vcp at lock | `bin_ps` | Unit sigma, worst (%) | Sampling point holding 0, 1 | `history_ps` (at most 10 ps) | `stop_skew_ps` (budget 10 ps) | Undecided reads | Lock points |
|---|---|---|---|---|---|---|---|---|
| sf | 0.9227 V, 0.7846 V | 312.42 | 0.09, 0.17 | 20.9 ps, 22.1 ps | 1.2 | 0 | 0 of 204 | 4 |
| fs | 1.0740 V, 0.9351 V | 312.44 | 0.17, 0.33 | -3.1 ps, -7.9 ps | 4.8 | 0 | 0 of 204 | 4 |
| ff_low_vdd | 0.9416 V, 0.9712 V | 312.39 | 0.15, 0.26 | 15.4 ps, 15.6 ps | 0.2 | 0 | 0 of 204 | 5 |
| ss_high_vdd | 1.0458 V, 0.8486 V | 312.55 | 0.14, 0.23 | 1.1 ps, 1.4 ps | 0.3 | 0 | 0 of 204 | 4 |
| ff_passives_high | 0.9790 V, 1.3525 V | 312.45 | 0.18, 0.36 | 3.1 ps, 7.4 ps | 4.3 | 0 | 0 of 204 | 2 |
| ss_passives_low | 1.0656 V, 0.4399 V | 312.20 | 0.07, 0.15 | 33.4 ps, 41.6 ps | 8.2 | 0 | 17 of 204 | 2 |

The specification has no limit on the core alone. The history shift is held to the plan's 10 ps by a project row (`core_latch_history`, and `core_latch_history_crossed` here), and the stop skew has a 10 ps budget. Every crossing met both. The largest shift is 8.2 ps at ss, 1.62 V, -40 C with passives low, against 10.2 ps at slow_cold without mismatch (doc/mismatch.md).

Every latch's two intervals closed to 2 ps within six runs at every crossing. Reads between 20 and 80 % of vdd 2.3 ns after the clock came only at ss, 1.62 V, -40 C with passives low (17 of 204, against 34 at slow_cold). They are probes within a few ps of a latch's boundary, and an undecided latch reads as the value it held, so part of the 8.2 ps shift there comes from the reading rather than the sampling point. This is the slow resolution at slow_cold that `signoff/pending` already lists.

The line locks 2.4 to 3.4 mV below the vcn that the ota bench's 32-unit lock search found at the same crossing (the first table), which fits its faster unit. The bench picks its first lock point, its bias nodesets and the centre of its latch bracket by the supply, so a crossing takes the guesses of the locked corner with the same vdd. At sf, fs, ff_low_vdd and ss_high_vdd that cost 4 or 5 lock points, where a locked corner without mismatch takes 1. Every sampling point still lay within 23 ps of the bracket's centre, well inside its 64 ps.

## The whole channel

The PFD, the charge pump, the loop capacitor, the loop control and the hit control have no bench of their own, so their shortest bench is top. `make run-sf-fs` runs it at sf and fs and `make run-crossed` at the other four crossings, both from `runs/loop.toml` with both lines extracted. The deck is the CI's top deck, with its phase window at 0.60 to 0.65 us (at sf and fs the run's deck still took the whole 100 ns window from 0.55 us).

| Corner | Wrong codes (11 reads) | Lock time | Static phase error | Chain delay | Mean bin | Ripple | Peak chain delay in acquisition | vcn, vcp locked |
|---|---|---|---|---|---|---|---|---|
| sf | 0 | 0.40 us | 16.0 ps | 0.998 periods | 308.8 ps | 2.9 mV | 12.96 ns | 0.927 V, 0.781 V |
| fs | 0 | 0.37 us | 41.0 ps | 1.004 periods | 311.4 ps | 3.2 mV | 10.04 ns | 1.077 V, 0.933 V |
| ff_low_vdd | 0 | 0.50 us | 56.4 ps | 1.006 periods | 311.6 ps | 3.1 mV | 10.19 ns | 0.944 V, 0.969 V |
| ss_high_vdd | 0 | 0.45 us | 16.8 ps | 0.998 periods | 308.9 ps | 3.4 mV | 9.99 ns | 1.050 V, 0.846 V |
| ff_passives_high | 0 | 0.49 us | 25.2 ps | 1.002 periods | 310.7 ps | 3.3 mV | 10.04 ns | 0.982 V, 1.350 V |
| ss_passives_low | 0 | 0.53 us | 20.2 ps | 1.002 periods | 310.3 ps | 3.1 mV | 12.13 ns | 1.069 V, 0.437 V |

Runs: `make run-sf-fs` on commit c4e3f8c (2,609 s of CPU) and `make run-crossed JOBS=2` on commit 07ad77b (5,873 s of CPU for the four corners, shared with other runs). The specification's rows hold at the locked corners only, and none of these figures is a row, but every crossing locked and read every test hit right, and the phase error, bin, ripple and chain delay stayed inside the limits that the locked corners must meet. ff at 1.62 V and 125 C is the closest, at 56.4 ps of static phase error, and it had stayed within 60 ps since 0.50 us. The power row is given at typical only, and reads 0.76 mW at ss, 1.98 V and 1.01 mW at ff, 1.98 V. Where vcp starts on its lower rail (sf and ss, 1.62 V with passives low) the chain overshoots to 1.30 and 1.21 periods during acquisition, the OTA slew limit that `signoff/pending` lists.

## Runs and CPU time

The range and core tables come from one run of `make crossed-blocks JOBS=2` on commit 44ed8bf (range, then core, two corners at a time). It took 1,322 s of CPU (user and system time of the make, which includes drawing the layout and extracting both drawn cells for each bench) and 11.9 minutes of wall time on this machine's 8 cores, which other simulations shared at the time. ngspice's own run time was 91 to 134 s a corner for range (641 s in all) and 65 to 153 s for core (669 s in all). The core runs with 4 or 5 lock points took 111 to 153 s, and those with 2 took 65 and 71 s.

Nothing missed at the crossings. The range and core runs do not cover the following:

- Mismatch at the crossings. The core's unit and latch spread rows, which miss at the locked corners (doc/mismatch.md), were not run here.
- Temperatures other than each crossing's own, in particular the range rows at the other end.
- The core with wire resistance, so the stop skew here is 0 by construction.
- The noise bench.
- Mismatch in the whole channel at the crossings. The whole channel with mismatch runs at slow_cold only (doc/loop_runs.md).
