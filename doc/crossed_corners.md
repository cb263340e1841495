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
| sf | 84.8 deg | 9.9 MHz | 0.926 V, 0.782 V | 703 mV | not run |
| fs | 87.1 deg | 12.3 MHz | 1.077 V, 0.933 V | 861 mV | not run |
| ff_low_vdd | not run | | | | not run |
| ss_high_vdd | not run | | | | not run |
| ff_passives_high | not run | | | | not run |
| ss_passives_low | not run | | | | not run |

The sf and fs figures come from `signoff run signoff/bias_crossed.toml -j 1`, which ended in SIGNOFF PASS and took 762 s of CPU for both corners. The first cut of the OTA gave 36 degrees at fs without external load, and the cascode-compensated OTA as first ported to the stronger unit gave 9.3 degrees at fs with 2 pF (doc/failures/bias-loop-stronger-unit-margin.md). At sf vcp rests near 8 mV from vcn = 1.33 V up, and the sweep finds no crossover there.

`make crossed-bias` was not run in this cut, so the startup bench has no crossed figures and the ota bench none at the four supply and temperature corners. These cases are on the open list until the target has been run and its table written here.
