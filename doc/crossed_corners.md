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

CROSSED_TABLE
