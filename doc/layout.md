# Drawn TDC core

The TDC core is 18 copies of one drawn slice in a row at a 7.2 um pitch: the input dummy, 16 units and the output dummy. Each slice holds one `delay_unit`, its tap wire and one `sample_latch` on the tap, as `cells/tdc_slice.spice` has them. A balanced stop tree under the row reaches the latch clocks of slices 0 to 16, and a copy of it on the start net lies over the row. Everything is drawn by `layout/tdc_core.py`, a short gdstk script of hand-placed rectangles, and `make layout` writes `build/gds/tdc_slice.gds`, `build/gds/tdc_core.gds` and `build/gds/tdc_row3.gds` (three slices, for the extraction check below) and the picture `doc/tdc_core.png`.

![The drawn core: start tree copy above, 18 slices, stop tree below](tdc_core.png)

The core measures 130.9 um by 24.9 um. Device sizes are those of the schematics, and no layout rule forced a change. The drawn cells no longer carry estimated wire loads.

## Slice floorplan

A slice is 7.2 um wide and 14.75 um tall, with two tiers of transistors that share the vdd rail in the middle.

- The upper tier holds the delay unit and the latch's input inverters. Its N row is uppermost, under the vcn rail and the upper vss rail, and its P row lies under it, over the vcp and vdd rails. Gates shared by a P and an N device are one poly column across the tier's gap, and the starve gates reach their rails from the far side of each row.
- The unit's starve pFETs (W 4.0 um, L 0.15 um) are single fingers 4 um tall, and they set the height of the upper P row. Folded into two fingers, each would need a second contacted np node with a strap, and the unit would grow by about 1.2 um, which in this floorplan takes the pitch to about 8.4 um. A wider pitch lengthens every tap wire, so we kept the pitch and let the slice grow 2 um in height. The area under the latch input inverters' P row is left empty.
- The lower tier holds the sense amplifier and the output NAND latch, with the clock transistor in a strip of its own under the sense amplifier, above the lower vss rail.
- vdd, vcp, vcn and both vss rails are met1 across the whole slice, so slices abut into continuous rails. A ptap row lies under each vss rail and an ntap row under vdd, which makes a lone slice clean in Magic's full rules. A met2 strap at the right edge joins the two vss rails inside the slice.
- The tap wire is one met1 track in the upper tier's gap: from the unit's output to the latch's input gate and on to the slice's right edge, where it meets the next slice's input track. It is the same in every slice.
- The inputs e and f of the sense amplifier come down from the upper tier on met2. Inside the latch, outa and outb run on met1 tracks in the lower tier's gap, q on a third track with its met2 pin, and qb on li1.

| Layer | Use |
|---|---|
| li1 | device contacts, gate contacts and short local runs |
| met1 | rails, and horizontal tracks in the tiers' gaps (tap wire, outa, outb, q) |
| met2 | vertical runs: e and f, the clock stub, the q pin, the vss strap |
| met3 | vss shields over both vss rails, the stop tree and its start copy |

## Stop tree and shield

The stop enters at the core's left end on met3 and runs along the lowest track to slice 8. From there one branch goes half a pitch back to the root of a binary tree over slices 0 to 15 (runs of 4, 2, 1 and 0.5 pitches), and the other runs eight pitches to slice 16. Every latch clock pin is therefore the trunk plus eight pitches of met3 away from the root. Horizontal runs are 0.4 um met3 on tracks 0.8 um apart, vertical ones 0.3 um met2, and every path climbs monotonically, so each also has the same 4.8 um of met2.

Each slice carries its own clock stub, a met2 run from its bottom edge to the gates of the clock transistor and the precharge pair, and a met3 vss shield over its lower vss rail, between the tree and the rest of the slice. The tap wire lies in the upper tier, about 11 um from the tree. Because shield and stub belong to the slice, the slice is the same in the core and in the DLL chain. The output dummy's clock stub is tied to the lower vss rail by a via in the core.

The start tree copy is drawn by the same function, mirrored over the row, above the upper met3 shield of each slice. Its leaves end unconnected at the slices' top edge, and a met2 riser takes its root down to the input dummy's input track.

The copy matches the tree but not the stubs. In the extraction below, the stop net carries 46.7 fF of wiring and the start net 23.1 fF, riser included. Most of the 23.6 fF between them is the 17 clock stubs inside the slices, 1.53 fF each in the lone slice's extraction. The start side of `hit_ctrl` needs about 23.6 fF beside its dummy clock pins to see the stop's wiring load.

| Port of tdc_core | Layer | Place |
|---|---|---|
| start | met3 | root of the start tree copy, left end over the row |
| stop | met3 | root of the stop tree, left end under the row |
| q0 to q16 | met2 | q pin of the latch of slices 0 to 16 |
| vcn, vcp, vdd, vss | met1 | rails through every slice |

The slice's own ports are labelled in the same way: `in` and `out` on the tap track at its left and right edges, `clk` on the stub at its bottom edge, `q` on its pin and the rails on met1.

## Extraction of the slice for the DLL chain

The DLL chain is built from `tdc_slice` extracted alone. We drew the slice so that it extracts alone as it does in the middle of a row of three: nothing but the rails and the tap track comes within reach of the slice's edges. `make slice-row` extracts the lone slice and `tdc_row3` with signoff's extraction (capacitance and coupling) and compares every net of the middle slice with the lone one, and with slice 8 of the core as `signoff/tdc_core.toml` extracts it. A tap joins one slice's out to the next one's in, so the lone slice's in and out together stand against each tap on either side.

| Net | Lone slice (fF) | Middle of three (fF) | Core slice 8 (fF) |
|---|---|---|---|
| xlatch_e | 2.864 | 2.855 | 2.855 |
| xlatch_f | 2.185 | 2.194 | 2.194 |
| xlatch_nr | 0.025 | 0.025 | 0.025 |
| xlatch_ns | 0.037 | 0.037 | 0.037 |
| xlatch_outa | 2.041 | 2.052 | 2.052 |
| xlatch_outb | 2.540 | 2.557 | 2.558 |
| xlatch_pa | 0.034 | 0.035 | 0.035 |
| xlatch_pb | 0.037 | 0.037 | 0.037 |
| xlatch_qb | 1.180 | 1.179 | 1.179 |
| xlatch_tail | 0.262 | 0.260 | 0.260 |
| xunit_mid | 0.892 | 0.904 | 0.904 |
| xunit_nn1 | 0.036 | 0.039 | 0.039 |
| xunit_nn2 | 0.035 | 0.036 | 0.036 |
| xunit_np1 | 0.089 | 0.101 | 0.101 |
| xunit_np2 | 0.092 | 0.098 | 0.098 |
| clk | 1.527 | 1.524 | |
| q | 1.609 | 1.608 | 1.609 |
| tap before | 1.815 | 1.792 | 1.795 |
| tap after | 1.815 | 1.795 | 1.797 |

Every net of the lone slice lies within 0.023 fF of the middle one, and the core's slice lies within 0.003 fF of the middle one, so the tree and its shield add nothing to the taps. The lone slice's tap is 0.020 to 0.023 fF heavier, from the ends of the tap track that it cuts at its edges. That is under 0.5 % of the tap's load with its gates. The core's clock pins are one net, the stop tree, so the clk row has no core figure.

With `tdc_slice` and `tdc_core` given their layouts in the channel's configuration (capacitance only), the range bench simulated both lines extracted, with the other blocks on their schematics. The figures come from three runs, one a corner:

```
signoff sim signoff/dll_tdc.toml range --corner typical
signoff sim signoff/dll_tdc.toml range --corner slow_cold
signoff sim signoff/dll_tdc.toml range --corner fast_hot
```

| Corner and temperature | 32 units, fastest (at most 10 ns) | 32 units, slowest (at least 10 ns) | DLL unit, fastest | TDC unit, fastest | TDC unit against DLL unit |
|---|---|---|---|---|---|
| typical, -40 C | 4.07 ns | over 14.97 ns | 127.05 ps | 126.11 ps | -0.74 % |
| typical, 125 C | 4.25 ns | over 14.97 ns | 132.81 ps | 131.90 ps | -0.69 % |
| slow_cold, -40 C | 6.43 ns | over 14.97 ns | 200.91 ps | 199.45 ps | -0.73 % |
| slow_cold, 125 C | 6.29 ns | over 14.97 ns | 196.45 ps | 195.10 ps | -0.69 % |
| fast_hot, -40 C | 2.98 ns | over 14.97 ns | 93.02 ps | 92.31 ps | -0.76 % |
| fast_hot, 125 C | 3.19 ns | over 14.97 ns | 99.64 ps | 98.94 ps | -0.70 % |

The fastest figures are taken with vcn at vdd, where the bias generator holds vcp at 0 V. The DLL unit is the delay from tap 0 to tap 32 over 32, and the TDC unit the delay from tap 0 to tap 16 over 16. At the pump's floor tap 32 never switched inside the window, so the slowest figure is the window from the input edge to its end, a lower bound. The units were not measured at the floor.

The fastest 32 units take 6.43 ns at slow_cold, -40 C, inside the 7 ns design target. With the earlier pull-up (starve pFETs W 2.0 um at L 0.3 um, switches W 0.84 um) the same bench gave 8.63 ns there. The TDC unit stays within the 1.5 % budget of the DLL unit at every corner and temperature, as it was on the schematic (-0.8 %). Of the wiring, the tap carries 1.8 fF against the 1 fF estimate of the schematics and mid 0.9 fF against 0.5 fF.

With `.options klu` the range bench took 3.3, 3.0 and 3.1 min of CPU at typical, slow_cold and fast_hot for its two temperatures (user time of `signoff sim` on this machine). The extracted slice carries 114 capacitors, most of them coupling ones.

## Sign-off of the core

`signoff/tdc_core.toml` is of kind analog and includes the locked corners. It holds `tdc_slice` and `tdc_core` to DRC in the kit's KLayout deck and in Magic's full rules, and to LVS, and holds one row on the core alone: the stop's spread over the 17 latch clock pins, extracted, at most 10 ps.

The row's bench, `benches/stop_tree.py`, is a command bench. It drives the extracted core's stop with the channel's stop buffer (the B2 inverter of `hit_ctrl`, pfet W 5.04 um and nfet W 2.52 um at L 0.15 um) fed by a 60 ps edge through 100 ohm, holds start low through 100 ohm, and holds vcn and vcp at fixed values for each corner. These are the lock points that the top bench found on the schematic before the unit's pull-up was strengthened. The line is idle in this bench, so they only set its static state. Each latch's clock pin is the gate node of its clock transistor, which the script finds in the extracted netlist, and its arrival is the rising crossing of vdd/2. The spread is the latest arrival less the earliest.

The core is extracted with `parasitics = "rc"`. With capacitance alone the 17 clock pins are one node and the spread is zero by construction.

| Check of `signoff run signoff/tdc_core.toml` | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation in tdc_slice or tdc_core |
| LVS | tdc_core: 522 devices and 23 ports match; tdc_slice: 29 devices and 8 ports |
| Extracted wiring | tdc_core 436 fF with 11,974 resistors ("rc"), tdc_slice 22.1 fF ("c") |
| Planted fault `core_start_via` | caught by LVS of tdc_core |

| Figure of stop_tree, extracted core | typical | slow_cold | fast_hot |
|---|---|---|---|
| Stop spread over the 17 clock pins (limit 10 ps) | 1.22 ps | 1.03 ps | 1.36 ps |
| Mean delay from the buffer's input to the clock pins | 107.6 ps | 160.7 ps | 84.1 ps |
| Earliest and latest pin | 16 and 6 | 16 and 6 | 16 and 6 |

The run ends in SIGNOFF PASS, after 3.4 min of CPU and 1.4 min of wall time on this machine. Slice 16 is the earliest pin at every corner, because its eight-pitch branch carries one pin while the other branch carries sixteen. The stop tree bench took 70 s of CPU at typical (`signoff sim signoff/tdc_core.toml stop_tree --corner typical`); the other corners were not timed on their own.

The planted fault (`tests/faults/core_start_via.patch`) removes the via2 at the root of the start tree copy, a slip that the first drawing really had. `make layout` rebuilds the GDS in the fault's copy, and LVS of `tdc_core` fails on the open start.

## What was not run

- Mismatch of the stop tree and the falling edge of stop. The bench uses the rising, sampling edge only.
- Antenna and density rules, which signoff notes as not run for this block.
- The channel's whole sign-off with the drawn cells. Only the range bench ran with their layouts, at typical, slow_cold and fast_hot.
- The lone slice with wire resistance. The DLL chain and the range figures above use capacitance only.
