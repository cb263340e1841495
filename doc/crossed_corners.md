# Crossed corners of the bias generator

The locked corners move both device types the same way, so none of them shows a bias loop that is stable only while NMOS and PMOS track. The crossed corners below put one type fast and the other slow, or set supply and temperature against the process.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_low_vdd | ff | 1.62 V | 125 C | typical |
| ss_high_vdd | ss | 1.98 V | -40 C | typical |
| ff_passives_high | ff | 1.98 V | 125 C | high |
| ss_passives_low | ss | 1.62 V | -40 C | low |

sf and fs are held in CI by `signoff/bias_crossed.toml`, which runs the ota bench there and holds `ota.pm_deg` to at least 55 degrees. `make crossed-bias` runs the ota and startup benches at all six corners from `runs/crossed.toml`, which adds the other four corners and the startup bench to that configuration:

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

These runs cover the bias generator only. The crossed corners of the other blocks' shortest benches (range, core, and the whole channel at sf and fs with `make run-sf-fs`) are not run.
