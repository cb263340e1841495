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

- ota breaks the loop at the OTA output and measures the loop gain by double injection. It steps vcn from the lock point to vdd in 0.2 V steps, bare and with 2 pF on vcp, and reports the worst margin (`pm_deg`). It stops at the first vcn where vcp rests at vss, since every higher vcn pins it harder. It also prints `vcp_margin_mv`, vcp at lock less the output sink's saturation voltage (model vdsat), and the follower error over vref ±150 mV.
- startup steps ibias from 0 with vcp held at either rail until the step, bare and with 2 pF, and reports the time until vcp stays within 5 mV of its final value.
- noise estimates the jitter at the end of the range from `.noise` on one unit at its switching point. Because the drawn slice is simulated extracted, the unit under test is the schematic `delay_unit`, loaded by its own `sample_latch`, the output half of the tap wire and the next extracted slice.

## Results

All runs below are on the schematic of the bias generator with the slice extracted, made with

```
signoff sim signoff/dll_tdc.toml ota --corner typical,slow_cold,fast_hot -j 1
signoff sim signoff/dll_tdc.toml startup --corner typical,slow_cold,fast_hot -j 1
signoff sim signoff/dll_tdc.toml noise --corner typical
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
| Start-up, worst of four cases (`startup.settle_ns`) | at most 200 ns | 146.0 ns | unsettled | 133.5 ns |
| Jitter at the end of the range (`noise.jitter_ps`, stretch) | 10 ps | 12.9 ps | not finished | 16.8 ps |

The start-up cases are vcp from vdd bare and with 2 pF, then from vss bare and with 2 pF:

| Corner | from vdd | from vdd, 2 pF | from vss | from vss, 2 pF |
|---|---|---|---|---|
| typical | 134.2 ns | 146.0 ns | 121.5 ns | 123.4 ns |
| slow_cold | 158.8 ns | still moving at 350 ns | 126.3 ns | 140.4 ns |
| fast_hot | 129.0 ns | 121.9 ns | 129.8 ns | 133.5 ns |

The startup row fails at slow_cold. With 2 pF on vcp the start from vdd is still moving at 350 ns, and the cause is not found yet (see doc/failures/startup-slow-cold-loaded.md). Above the lock point at slow_cold the loop has no crossover from vcn = 1.27 V on, because vcp rests at vss there, and the ota bench ends its sweep at that point. At slow_cold the follower error over vref ±150 mV is 32 mV, because the 75 kohm degeneration drops about 0.24 V and leaves the tail short of headroom at the low end of the range.

The noise figure at typical was taken one step before the final pull-down sizes (pFET copy W 0.42, L 0.25, nFET copy L 8). The pull-down is off at lock in both, and vcp at lock was the same (0.862 V), so the figure stands for the final design. At fast_hot the final design gave 16.8 ps, with 17.8 uA in the stage at its switching point. The run at slow_cold was stopped unfinished after 15 min of CPU, most of it in the switching-point sweeps, so slow_cold has no noise figure.

At the crossed corners sf and fs (1.8 V, 27 C) `signoff run signoff/bias_crossed.toml` holds the ota bench to the same 55 degrees (doc/crossed_corners.md).

## CPU time

User time of `/usr/bin/time -v signoff sim signoff/dll_tdc.toml BENCH --corner typical` on this machine, shared with other simulations:

| Bench | CPU at typical | Budget | Design in the run |
|---|---|---|---|
| ota | 359 s (6.0 min) | 3 min | OTA with 0.75 pF and L = 6 degeneration, pull-down as first ported |
| startup | 435 s (7.3 min) | 3 min | final OTA, pull-down one step before the final sizes |
| startup, three corners in one run | 1305 s (21.8 min) | | final design, `--corner typical,slow_cold,fast_hot -j 1` |
| noise | 565 s (9.4 min) | 3 min | the same as startup |

The three runs were made on designs that differ from the final one only in device sizes, with the same decks and device counts. Each bench spends about 2.5 min in the shared lock search, which simulates the 34-slice trim chain and 19 load units in up to eight transients. In ota and noise every DC point of the whole deck starts dynamic gmin stepping, so the follower sweep (31 points) and the switching-point sweeps (about 70 points) cost most of the rest. Every bench is over the 3 minute budget.

## Planted fault

`tests/faults/ota_compensation.patch` draws the compensation capacitor ten times too small (3.5 um by 3.5 um), and `signoff/dll_tdc.toml` lists it as a fault that must fail `spec:ota_phase_margin`. The sign-off run of the fault (`signoff run signoff/dll_tdc.toml --only faults`) was not made in this cut, because it runs the ota bench at all three corners. The patch was applied by hand to a copy of the cells and run in a copy of the typical ota deck from `signoff sim`, with the lock search replaced by the clean run's lock point (vcn 0.9959 V, where the fault leaves vcp unchanged at 0.862 V). It gave 16.8 degrees with 2 pF at the lock point (33.9 degrees bare, crossing at 56.8 MHz), so the row fails at typical as it must.
