# Bias generator

The bias generator sets vcp so that every delay unit's pull-up current matches its pull-down current at the unit's switching point. A replica of one unit stage in its switching state (starve pFET at vcp and pFET switch held on, over nFET switch held on and starve nFET at vcn) is placed at full size, exactly as in `delay_unit` (starve pFET W 4.0 um, L 0.15 um, switch W 1.0 um). The OTA holds the node between the switches (x) at a reference (vref) near half the supply, and its output is vcp.

## Circuit

- The replica node has a shunt: three 2.1 uA sources into x and three pFET level devices from x with their gates at vss. Both carry the same current when x equals vref, so the balance is kept and x sees a low impedance. vref is one third of the shunt.
- The OTA is a two-stage design with an NMOS input pair in weak inversion, triode degeneration of about 75 kohm, a cascoded PMOS load mirror and a 14-unit class A output sink. The 0.25 pF compensation capacitor goes from the output into the cascode source (comp), not onto the first stage's output.
- A windup clamp limits how far the first stage's output rises while the loop cannot follow (vcp at its floor early in acquisition), so that vcp can leave its rail without a step. Whether the step seen in acquisition at sf is gone needs the top bench, which was not run with this generator.
- A start-up pull-down compares small copies of the two starves. While vcp is far above its lock value it pulls vcp down and feeds comp, which carries the compensation capacitor's current during the fall. At the typical and fast_hot lock points its comparison node sits at vdd and its gate at 0 V (scratch copies of the ota deck), so it is off there.

| Port | Direction | Description |
|---|---|---|
| vcn | input | pull-down control, from the loop capacitor |
| vcp | output | pull-up control of every unit |
| ibias | input | gate of the channel's 10 uA diode |
| vdd, vss | supply | |

## Benches

Every bench finds its corner's lock point first (the shared lock search: a 32-unit trim chain of extracted slices, with the TDC line's and stop path's units as load), and holds vcn there with a source.

- ota breaks the loop at the OTA output and measures the loop gain by double injection. It steps vcn from the lock point to vdd in 0.3 V steps (vdd last), bare and with 2 pF on vcp, and reports the worst margin (`pm_deg`). It stops at the first vcn where vcp rests at vss, since every higher vcn pins it harder. It also prints `vcp_margin_mv`, vcp at lock less the output sink's saturation voltage (model vdsat), and the follower error over vref ±150 mV.
- startup steps ibias from 0 with vcp held at either rail until the step, bare and with 2 pF, and reports the time until vcp stays within 5 mV of its final value.
- noise estimates the jitter at the end of the range from `.noise` on one unit at its switching point, where a servo that acts only at DC holds the unit's input (its pole is at 0.16 uHz, so the loop is open at every noise frequency). Because the drawn slice is simulated extracted, the unit under test is the schematic `delay_unit`, loaded by its own `sample_latch`, the output half of the tap wire and the next extracted slice.

## Results

All runs below are on the schematic of the bias generator with the slice extracted, made on commit 49ecfd7 (the same bias generator and benches as the sign-off run in the README, which gives the same figures) with

```
signoff sim signoff/dll_tdc.toml ota --corner typical,slow_cold,fast_hot -j 1
signoff sim signoff/dll_tdc.toml startup --corner typical,slow_cold,fast_hot -j 1
signoff sim signoff/dll_tdc.toml noise --corner typical
signoff sim signoff/dll_tdc.toml noise --corner slow_cold
signoff sim signoff/dll_tdc.toml noise --corner fast_hot
signoff run signoff/bias_crossed.toml
```

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Loop phase margin, worst over vcn and load (`ota.pm_deg`) | at least 55 deg | 85.9 deg | 87.7 deg | 86.4 deg |
| Loop crossover at the lock point, bare | | 11.0 MHz | 6.0 MHz | 9.8 MHz |
| vcn and vcp at the lock point | | 0.996 V, 0.862 V | 1.068 V, 0.437 V | 0.982 V, 1.350 V |
| vcp over the output sink's saturation voltage (`ota.vcp_margin_mv`) | at least 50 mV | 787 mV | 380 mV | 1246 mV |
| Follower error over vref ±150 mV | | 5.3 mV | 32.0 mV | 9.1 mV |
| OTA supply current | | 50.7 uA | 41.3 uA | 61.5 uA |
| Bias generator power | | 171 uW | 142 uW | 224 uW |
| Start-up, worst of four cases, with vcn held at its lock value (`startup.settle_ns`) | at most 200 ns | 145.8 ns | 194.2 ns | 132.6 ns |
| Jitter at the end of the range (`noise.jitter_ps`, stretch) | 10 ps | 12.9 ps | 65.2 ps | 16.8 ps |

The start-up cases are vcp from vdd bare and with 2 pF, then from vss bare and with 2 pF:

| Corner | from vdd | from vdd, 2 pF | from vss | from vss, 2 pF |
|---|---|---|---|---|
| typical | 134.2 ns | 146.0 ns | 121.5 ns | 123.4 ns |
| slow_cold | 153.7 ns | 194.2 ns | 126.8 ns | 140.3 ns |
| fast_hot | 125.2 ns | 119.0 ns | 128.7 ns | 132.6 ns |

All four cases hold vcn at the lock point. With vcn at vdd, as the loop capacitor holds it before en, the loop crosses over at 1.14 MHz at typical (ota bench of the sign-off run of commit daa95a7) and vcp takes about 560 ns from either rail (a scratch copy of that run's startup deck, doc/failures/startup-vcn-at-vdd.md). The loaded start from vdd at slow_cold settles in 194.2 ns, inside the 200 ns limit with little margin. It was still moving at 350 ns while the lock search left the trim chain toggling during the start-up transients (see doc/failures/startup-slow-cold-loaded.md). Above the lock point at slow_cold the loop has no crossover from vcn = 1.27 V on, because vcp rests at vss there, and the ota bench ends its sweep at that point. At slow_cold the follower error over vref ±150 mV is 32 mV, because the 75 kohm degeneration drops about 0.24 V and leaves the tail short of headroom at the low end of the range.

At slow_cold the stage carries 0.34 uA at its switching point, against 7.8 uA at typical and 17.8 uA at fast_hot, so its jitter estimate is far over the stretch goal.

At the crossed corners sf and fs (1.8 V, 27 C) `signoff run signoff/bias_crossed.toml` holds the ota bench to the same 55 degrees (doc/crossed_corners.md).

## CPU time

User and system time of `/usr/bin/time -f "%U %S %e" signoff sim signoff/dll_tdc.toml BENCH --corner X` on this machine, shared with other simulations, for the committed decks:

| Bench | typical | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| ota | 175 s | | | 3 min |
| startup | 174 s | 212 s | 197 s | 3 min |
| noise | 99 s | 193 s | 137 s | 3 min |

The lock search starts from a seed picked by the supply and steps with a slope of -3.9 per volt, so it usually ends after one or two 13 ns transients, and it parks the trim chain once it is done. Before that it took about 2.5 min a bench, and the trim chain kept toggling through the benches' own transients. The ota bench also went from 0.2 V to 0.3 V steps in vcn and from 10 mV to 25 mV steps in its follower sweep, and the noise bench from about 70 DC sweep points to one operating point with its servo. Those earlier decks took 359 s (ota), 435 s (startup) and 565 s (noise) at typical.

## Planted fault

`tests/faults/ota_compensation.patch` draws the compensation capacitor ten times too small (3.5 um by 3.5 um), and `signoff/dll_tdc.toml` lists it as a fault that must fail `spec:ota_phase_margin`. In the sign-off run of `make test` on commit 04e757b the fault was caught (faults: 1 of 1 passed, the ota bench rerun at the three corners with the patch). Before that, the patch was applied by hand to a copy of the cells and run in a copy of the typical ota deck from `signoff sim`, with the lock search replaced by the clean run's lock point (vcn 0.9959 V, where the fault leaves vcp unchanged at 0.862 V). It gave 16.8 degrees with 2 pF at the lock point (33.9 degrees bare, crossing at 56.8 MHz), so the row fails at typical as it must.
