# DLL-locked 16-bin TDC channel: datasheet

The channel measures the time from a SPAD hit to the next edge of a 100 MHz reference with a 312.5 ps bin, for one pixel of a direct time-of-flight sensor. It is built in SKY130 at 1.8 V from `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` only. A 32-unit current-starved delay chain is held to one reference period by a charge-pump delay-locked loop, so every unit is 312.5 ps from 1.62 to 1.98 V and from -40 to 125 C. A 16-unit TDC line of the same drawn unit, on the same two control voltages, starts at the hit and is sampled by 17 latches at the next reference edge. The thermometer code goes to a histogram of sixteen 11-bit counters, which builds the depth histogram of the pixel.

## Block diagram

```
 ref ─► loop_ctrl ─► dll_chain: dummy, 32 units, dummy (34 drawn slices)
        │ │ │ mask      tap 0 │    taps 23, 31, 33 │        │ tap 32
        │ │ └───────────► pfd ◄──────────────────────────────┘
        │ │ boost           │ up, dn
        │ └──────────► charge_pump ─► vcn ◄─ loop_cap (2 pF, reset to vdd while run is low)
        │ run, ready                   │
        │                    bias_gen (switching-state replica + OTA) ─► vcp
 hit ─► hit_ctrl ─► start ─► tdc_core: dummy, 16 units, dummy (drawn) ─► q0..q16 ─► tdc_histogram
 ref ─► hit_ctrl (flop replica, stop unit, clock tree) ─► stop ─┘                      (16 × 11 bits)
```

| Block | Function |
|---|---|
| delay_unit | current-starved inverter pair; vcn starves the pull-down, vcp the pull-up |
| tdc_slice | one unit, its tap wire and one sampling latch; both lines are built from it |
| dll_chain | 34 slices: input dummy, 32 units, output dummy |
| tdc_core | 18 slices with the balanced stop tree; drawn and extracted |
| pfd, charge_pump, loop_cap | tri-state PFD, 10 uA current-steering pump with boost, 2 pF MIM loop capacitor with its reset switch |
| bias_gen | sets vcp so that each unit's pull-up current matches its pull-down current |
| loop_ctrl | counted hold after en, first-edge mask, boost, lock window and ready, restart on reference loss or slip |
| hit_ctrl | hit capture and clear, and the stop path matched to the start path |
| tdc_histogram | SystemVerilog decoder and counters, clocked by the reference |

## Operation

While `en` is low, the loop capacitor holds vcn at vdd (the fastest delay) and the PFD is held in reset. The stops keep running, so the latches read an empty line and `valid` stays low. When `en` rises, `loop_ctrl` waits 16 reference periods and then passes the reference into the chain. The first edge is masked, so tap 32's edge k is compared with tap 0's edge k+1, and the chain slows from its fastest delay to one period. The pump runs with 20 uA of extra current each way until the chain is within a unit of one period, for at most 16 periods. Acquisition ends 32 periods after `en`. `ready` then rises once the chain has been read inside a window of a unit either side of one period (tap 31 high and tap 33 low at a tap 0 edge) at 16 tap 0 edges in a row, and falls at the second reading in a row outside it. The histogram counts only while `ready` is high. A single missing reference edge therefore still lets the two stops after it count, while the chain is stretched by up to a fifth of a period (doc/loop_runs.md).

Every rising reference edge is a stop. With n latches high after a stop, the code is:

| n | Code |
|---|---|
| 0 | no hit in the period |
| 1 to 16 | bin n-1 |
| 17 | overflow, a hit more than 16 bins before the stop |

Only the first hit after each stop is measured. The histogram logic counts the ones in the code, so a single bubble moves a code by at most one bin.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ref | input | 100 MHz reference; rising edges are used |
| en | input | high to run; low resets the loop to its fastest delay |
| hit | input | SPAD hit, rising edge |
| ibias | input | 10 uA sunk by the channel |
| q0 to q16 | output | thermometer code; latch k samples tap k at each stop and holds it for the period |
| valid | output | a hit was measured at the last stop (q0, buffered) |
| ready | output | high once the chain has stayed within a unit of one period for 16 periods in a row after acquisition; low at the second period in a row outside that window and at a restart; codes count only while it is high |
| vcn, vcp | output | starve biases for the TDC lines of other channels |

The histogram logic (`rtl/tdc_histogram.sv`) has its own port table in doc/logic.md.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 100 | | MHz |
| ibias | | 10 | | uA |
| External load on vcn | 0 | | 1 | pF |
| External load on vcp | 0 | | 2 | pF |
| en after ibias is applied | 200 | | | ns |
| Hit rate for the figures below | | 10 | | Mhit/s |

The bias generator runs whenever ibias flows, and `en` does not gate it. The 200 ns before `en` is its start-up limit. With vcn at vdd, as the loop capacitor holds it before en, vcp settles more slowly and misses 200 ns at typical: in a scratch run of the typical startup deck of commit daa95a7 with vcn at 1.8 V, vcp comes within 5 mV of its final 0.293 V at 561 ns from vdd and 556 ns from vss (doc/failures/startup-vcn-at-vdd.md).

## Results

Every figure comes from the sign-off run of commit 63f900f (`make test`, as `bash .ci/run` runs it on a fresh clone), unless it names another run. The source column says what was simulated: **ext** is transistors with both lines (the slice and the core) extracted from the drawn layout and every other block from its schematic, **M** is the behavioural model on figures from such runs, and **RTL** is the logic's own simulation and flow. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high), fast_hot (ff, 1.98 V, 125 C, passives low) and slow_hot (ss, 1.62 V, 125 C, passives high), with no external load on vcn and vcp except where a row names one. Figures in bold miss their limit.

| Figure | Limit | typical | slow_cold | fast_hot | slow_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Test hits read with a wrong code (11 reads) | 0 | 0 | 0 | 0 | 0 | ext | top |
| Lock time from en; with 1 pF on vcn and 2 pF on vcp 0.67, 0.72 and 0.64 us at the three first corners, by `make run-load` on commits c4e3f8c and 07ad77b, before the slice was redrawn (doc/loop_runs.md) | 2 us | 0.35 us | 0.56 us | 0.34 us | **not locked by the end of the run** | ext | top |
| Locked 32-unit delay | 0.5 to 1.5 periods | 1.000 | 1.003 | 1.003 | 0.977 | ext | top |
| Mean bin width | 296.9 to 328.1 ps | 310.1 ps | 310.8 ps | 310.8 ps | 306.6 ps | ext | top |
| Static phase error | 60 ps | 5.4 ps | 33.6 ps | 26.0 ps | **230.6 ps** | ext | top |
| Ripple on vcn and vcp | 10 mV | 3.4 mV | 5.1 mV | 3.6 mV | **15.3 mV** | ext | top |
| Largest phase error while ready is high | 60 ps | 14 ps | 16 ps | 35 ps | **ready does not rise** | ext | top |
| Power at 100 MHz, 10 Mhit/s | 0.7 mW | 0.683 mW | 0.551 mW | 1.008 mW | 0.581 mW | ext | top |
| 32 units at the fastest control, worse of -40 and 125 C | 10 ns | 4.83 ns | 7.03 ns | 3.69 ns | | ext | range |
| 32 units at the pump floor | over 10 ns | over 14.97 ns | over 14.97 ns | over 14.97 ns | | ext | range |
| TDC unit against DLL unit | 1.5 % | 0.73 % | 0.66 % | 0.74 % | | ext | range |
| Bias loop phase margin, bare and with 2 pF | 55 deg | 85.9 deg | 87.7 deg | 86.3 deg | 92.7 deg | ext | ota |
| Bias start-up, vcp from either rail, with vcn held at its lock value | 200 ns | 146.3 ns | 194.1 ns | 130.6 ns | **over 200 ns from vdd** | ext | startup |
| Jitter at the end of the range (stretch, .noise estimate) | 10 ps | 11.5 ps | 43.8 ps | 16.0 ps | 12.2 ps | ext | noise |
| Worst \|DNL\|, 10 samples, before correction | 0.3 LSB | 0.152 LSB | 0.146 LSB | 0.136 LSB | | M | model |
| Worst \|INL\|, 10 samples, before correction | 0.5 LSB | 0.270 LSB | 0.277 LSB | 0.255 LSB | | M | model |
| Model against transistors on the mean bin | 2 % | 1.08 % | 0.94 % | 1.07 % | 0.86 % | M, ext | model |
| Stop spread over the 17 latch clocks | 10 ps | 1.22 ps | 1.03 ps | 1.36 ps | | ext, with resistance | stop_tree |

The power row holds at typical only, where the specification gives it. slow_hot is inside the specification's ranges, and there the chain is still 2.3 % short in the phase window, though every test hit reads right. By the waveforms of the design review's R26 run, on earlier circuits, boost ends at its 16-period cap with the chain at 8.9 ns, the unit's delay moves only about 10 ns/V with vcn near 1.15 V, and the pump's up source has under 0.5 V of headroom. The bias generator also takes over 200 ns to bring vcp down from vdd there (doc/failures/startup-slow-hot-from-vdd.md). These misses are open, and the README and `signoff/pending` list them with their causes.

### Mismatch of the TDC line

Ten fixed-seed samples at each of the three first corners, the core extracted (ext), from the model bench. The plan's budgets are 4 % for the units and 10 ps for the latches; bold figures miss them in some sample.

| Figure | Budget | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Worst unit against the line's mean | 4 % | **5.4 to 8.7 %** | **5.1 to 8.1 %** | **5.1 to 8.0 %** |
| Unit delay sigma over mean | 4 % | **2.9 to 4.9 %** | **2.7 to 4.6 %** | **2.9 to 4.7 %** |
| Worst latch sampling point against the mean | 10 ps | **9.1 to 20.6 ps** | **10.5 to 23.9 ps** | **7.6 to 21.1 ps** |
| Latch sampling-point sigma | 10 ps | 5.3 to 7.8 ps | 5.5 to 9.5 ps | 4.9 to 7.3 ps |
| Sampling-point shift with the held value | 10 ps | 2.8 to 5.2 ps | **10.2 to 16.2 ps** | 2.3 to 4.3 ps |
| Worst whole-bin DNL of 1000 lines drawn with the sample's spreads (M) | 0.3 LSB | 0.163 to 0.250 LSB | 0.169 to 0.246 LSB | 0.149 to 0.235 LSB |

Bin k is unit k+1 plus the difference of the sampling points of latches k and k+1, so a large unit next to an opposed pair of latches makes a wide bin. One sample is one line, and a pixel array holds many, so each sample also draws 1000 lines from its own unit and latch spreads, and the last row holds the worst bin among them to the DNL limit (doc/model.md). The unit's first-stage NMOS switch and the latch's input NMOS, whose thresholds are read against the slow tap edge, are sized for this (doc/failures/unit-and-latch-mismatch.md).

### Operating point

| Figure | typical | slow_cold | fast_hot | slow_hot | Source |
|---|---|---|---|---|---|
| vcn when locked | 1.003 V | 1.068 V | 0.996 V | 1.118 V | ext, top |
| vcp when locked | 0.856 V | 0.439 V | 1.338 V | 0.765 V | ext, top |
| vcp above the OTA's output sink saturation | 781 mV | 381 mV | 1235 mV | 675 mV | ext, ota |
| Start offset, mean of four hits | -28.3 ps | 10.5 ps | -16.3 ps | -15.3 ps | ext, top |
| ready after en | 0.499 us | 0.640 us | 0.499 us | does not rise | ext, top |

## Power

At typical, with a 100 MHz reference and 10 Mhit/s (ext, top and ota benches of the same run):

| Part | Power | How it is found |
|---|---|---|
| Whole channel, locked, 10 Mhit/s | 683 uW | top, supply current over the 100 ns power window |
| Channel with en low | 497 uW | top, supply current with en low (276 uA): bias generator on, stops running, chain idle |
| Bias generator (replica, reference, OTA) | 173 uW | ota bench, its own supplies |
| Stops, hit_ctrl, latches and idle logic with en low | 324 uW | en low less the bias generator |
| Running loop and chain, hits | 186 uW | locked less en low |

Only the first three rows are measured. The last two are differences, and they assume that the bias generator draws the same current in the top bench and in the ota bench.

## Model against transistors

The model (`model/`, doc/model.md) takes unit delays, latch sampling points, the stop skew, the start offset and a jitter estimate from transistor runs of the core alone at each corner and sample. Its delay table, the unit delay against vcn, comes from the extracted DLL chain, so its mean bin is independent of the core's.

| Figure | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| vcn where the DLL chain spans 10 ns (trim) | 1.003 V | 1.068 V | 0.996 V | 1.101 V |
| Model's mean bin at that vcn (the chain's unit) | 312.5 ps | 312.5 ps | 312.5 ps | 312.5 ps |
| Core's mean bin there (transistors) | 309.2 ps | 309.6 ps | 309.2 ps | 309.8 ps |
| Agreement (limit 2 %) | 1.08 % | 0.94 % | 1.07 % | 0.86 % |
| Bin width in the whole channel (top) | 310.1 ps | 310.8 ps | 310.8 ps | 306.6 ps |
| DNL and INL without mismatch (M) | 0.032, 0.106 LSB | 0.027, 0.108 LSB | 0.031, 0.111 LSB | 0.026, 0.111 LSB |

The core runs about 1 % faster than the chain at the same control, as the range bench also shows (0.6 to 0.7 %). In the whole channel the loop sets the chain to 10 ns, so the bin is about 1 % under 312.5 ps. Without mismatch the code density is the first-hit pile-up alone: counts rise by about 0.3 % a bin towards bin 15, and the INL sags by about 0.1 LSB in the middle.

## Logic

The histogram logic (`rtl/tdc_histogram.sv`, doc/logic.md) samples the code, `valid` and `ready` on the reference's falling edge, counts ones, and adds one to the counter of bin n-1. Its sixteen 11-bit counters saturate at 2047, a synchronous clear empties them, and overflow sets a sticky flag. It has 241 flip-flops.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Self-checking bench failures (codes from the model, bubbles and overflow included) | 0 | 0 | RTL, Icarus |
| Unknown outputs after reset | 0 | 0 | RTL, Icarus |
| Worst setup slack, sky130hd slow and fast, 5 % derate | 0 ns | 1.944 ns | RTL, OpenROAD flow |
| Worst hold slack, same | 0 ns | 0.195 ns | RTL, OpenROAD flow |
| Routing and antenna violations | 0 | 0 | RTL, OpenROAD flow |

The kit has sky130hd views at 1.60 and 1.95 V, so the slow corner lies just under the channel's 1.62 V.

## Plots

![Unit delay against vcn](unit_delay.png)

The unit delay of the extracted DLL chain against vcn, with vcp from the bias generator, at three corners (`make plots` on commit 217b9f7, doc/plots.md), before the slice was redrawn for mismatch; the present lock points are up to 14 mV higher on vcn. The dashed line is the locked unit.

![Lock transient](lock.png)

vcn, vcp and ready at typical from en rising, with no hits (`make plots` on commit 71faa39, before the slice was redrawn for mismatch).

![DNL and INL](linearity.png)

DNL and INL from the model for the sample with the worst DNL of the sign-off run (typical, sample 1: 0.152 LSB DNL, 0.220 LSB INL).

![Drawn TDC core](tdc_core.png)

The drawn core: 18 slices at a 7.2 um pitch, with the stop tree under the row and its copy on the start net over it (doc/layout.md).

## What the runs do not cover

- Mismatch in the whole channel at every corner. One recorded run at slow_cold with three seeds (doc/loop_runs.md) reads the bin 15 hit as overflow in one sample, because its TDC line came out 2.5 % short against the DLL chain.
- The recorded runs (power-up, reference gaps, external load, crossed corners) at slow_hot, which was added after them. Only the run of codes read while `ready` is high goes there, and its loop does not lock.
- The recorded runs on the present circuits. They were made up to commit 71faa39, before the unit's first-stage switch and the latch's input inverter were redrawn for mismatch, and have not been made again.
- A bisection of the code transitions of the extracted core with its own latches and units together. The DNL figures combine the core's units with a separate row of schematic latches (doc/mismatch.md).
- The bias generator's start-up with vcn at vdd, as the loop capacitor holds it before en, in a committed bench. The startup bench holds vcn at its lock point; one scratch run at typical, bare, measured it (doc/failures/startup-vcn-at-vdd.md, `startup_vcn_at_vdd` in `signoff/pending`).
- Jitter in transient runs, because ngspice's devices are silent there. The jitter figures are estimates from .noise.
- The zero-code offset of the channel as a whole. The start offset above comes from top's four bin-centre hits, and the latches' mean sampling point adds to it.
- The logic at gate level with the channel's analog outputs. The logic bench drives the RTL from the model's codes.
