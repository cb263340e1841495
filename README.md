# DLL-locked 16-bin TDC channel in SKY130

This is one time-to-digital converter channel for the SPAD pixel array of a direct time-of-flight sensor, at transistor level in SKY130 at 1.8 V. A 32-unit current-starved delay chain is locked to a 100 MHz reference, so each unit is 312.5 ps at every corner, and a 16-unit TDC line of the same unit, on the same two control voltages, turns the time from a SPAD hit to the next reference edge into a 17-latch thermometer code. Devices are `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` only. The TDC line and the slice that builds both lines are drawn, and every bench simulates both lines extracted. A behavioural model in Python (`model/`) takes its parameters from transistor runs at each corner and gives the DNL and INL of a code-density test, and a SystemVerilog decoder with sixteen 11-bit histogram counters (`rtl/`) goes through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`.

```
 ref ─► loop_ctrl ─► dll_chain: dummy, 32 units, dummy (34 drawn slices)
        │ │ │ mask      tap 0 │    taps 23, 31, 33 │        │ tap 32
        │ │ └───────────► pfd ◄──────────────────────────────┘
        │ │ boost           │ up, dn         (near lock, lock window, slip)
        │ └──────────► charge_pump ─► vcn ◄─ loop_cap (2 pF, reset to vdd while run is low)
        │ run, ready                   │
        │                    bias_gen (switching-state replica + ota) ─► vcp
 hit ─► hit_ctrl ─► start ─► tdc_core: dummy, 16 units, dummy (drawn) ─► q0..q16 ─► tdc_histogram
 ref ─► hit_ctrl (flop replica, stop unit, buffers) ─► stop ─┘                       (16 x 11 bits)
```

While `en` is low the loop capacitor holds vcn at vdd (the fastest delay) and the PFD is held in reset. When `en` rises, `loop_ctrl` counts 16 reference periods before it raises `run`, which lets the loop capacitor go and the reference into the chain. The first reference edge is masked by holding the PFD's reference-side flop in reset, so tap 32's edge k is compared with tap 0's edge k+1. Until the chain is within a unit of one period (tap 23 high and tap 33 low at a tap 0 edge), and for at most 16 periods, `boost` adds 20 uA to each side of the 10 uA pump. Acquisition ends 32 periods after `en`. From then on each tap 0 edge reads the chain against a lock window of a unit either side of one period (tap 31 high and tap 33 low), and `ready` rises after 16 readings in a row inside the window. It falls at the second reading in a row outside the window, and the histogram logic counts only while it is high. A reference loss (dn held for about 40 ns, timed by a copy of ibias on a MIM capacitor) or a slip (an up-led first comparison, or tap 23 low at two tap 0 edges in a row once the chain has reached the near window) restarts the count and clears `ready`. `bias_gen` sets vcp so that each unit's pull-up current matches its pull-down current. Every rising reference edge is a stop, and q0 is `valid`.

## Results

Every figure below comes from one run of `make test` (the CI command, `bash .ci/run` on a fresh clone with an empty HOME) on commit 63f900f on this machine (8 cores), with both lines (the slice and the core) extracted from the drawn layout and every other block simulated from its schematic. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 125 C, low) and slow_hot (ss, 1.62 V, 125 C, high), with no external load on vcn and vcp except where a row names one. The range rows run both temperature ends at the first three corners, and the worse is shown. The model rows are from the model (M), the logic rows from RTL simulation and the flow, and every other row from transistors with the lines extracted.

| Row | Limit | typical | slow_cold | fast_hot | slow_hot | Bench |
|---|---|---|---|---|---|---|
| Test hits with a wrong code (11 reads) | 0 | 0 | 0 | 0 | 0 | top |
| Lock time from enable; with 1 pF on vcn and 2 pF on vcp 0.67, 0.72 and 0.64 us at the three first corners, by `make run-load` on commits c4e3f8c and 07ad77b, before the slice was redrawn (doc/loop_runs.md) | 2 us | 0.35 us | 0.56 us | 0.34 us | **not locked in the run** | top |
| Locked chain delay | 0.5 to 1.5 periods | 1.000 | 1.003 | 1.003 | 0.977 | top |
| Mean bin width | 296.9 to 328.1 ps | 310.1 ps | 310.8 ps | 310.8 ps | 306.6 ps | top |
| Static phase error (last 50 ns of the power window) | 60 ps | 5.4 ps | 33.6 ps | 26.0 ps | **230.6 ps** | top |
| Ripple on vcn and vcp | 10 mV | 3.4 mV | 5.1 mV | 3.6 mV | **15.3 mV** | top |
| Largest phase error while ready is high (project row) | 60 ps | 14 ps | 16 ps | 35 ps | **ready does not rise in the run** | top |
| Power, 100 MHz and 10 Mhit/s | 0.7 mW | 0.683 mW | | | | top |
| 32 units at the fastest control | 10 ns | 4.83 ns | 7.03 ns | 3.69 ns | | range |
| 32 units at the pump floor | over 10 ns | over 14.97 ns | over 14.97 ns | over 14.97 ns | | range |
| TDC unit against DLL unit (project row) | 1.5 % | 0.73 % | 0.66 % | 0.74 % | | range |
| Bias loop phase margin, worst over vcn from lock to vdd, at slow_cold from lock to 1.27 V, above which vcp rests at vss and the loop has no gain, bare and with 2 pF | 55 deg | 85.9 deg | 87.7 deg | 86.3 deg | 92.7 deg | ota |
| Bias start-up, either rail, bare and with 2 pF, with vcn held at its lock value | 200 ns | 146.3 ns | 194.1 ns | 130.6 ns | **unsettled from vdd** | startup |
| Jitter at the end of the range (stretch, .noise estimate) | 10 ps | 11.5 ps | 43.8 ps | 16.0 ps | 12.2 ps | noise |
| Worst DNL, 10 samples, before correction (M) | 0.3 LSB | 0.152 LSB | 0.146 LSB | 0.136 LSB | | model |
| Worst INL, 10 samples, before correction (M) | 0.5 LSB | 0.270 LSB | 0.277 LSB | 0.255 LSB | | model |
| Worst whole-bin DNL of 1000 lines drawn with each sample's spreads, 10 samples (M, project row) | 0.3 LSB | 0.250 LSB | 0.246 LSB | 0.235 LSB | | model |
| Model against transistors, mean bin at the trimmed vcn (M) | 2 % | 1.08 % | 0.94 % | 1.07 % | 0.86 % | model |
| Worst unit against the line's mean, 10 samples (project row) | 4 % | **5.4 to 8.7 %** | **5.1 to 8.1 %** | **5.1 to 8.0 %** | | model |
| Unit delay sigma, 10 samples (project row) | 4 % | **2.9 to 4.9 %** | **2.7 to 4.6 %** | **2.9 to 4.7 %** | | model |
| Worst latch sampling point against the mean, 10 samples (project row) | 10 ps | **9.1 to 20.6 ps** | **10.5 to 23.9 ps** | **7.6 to 21.1 ps** | | model |
| Latch sampling-point sigma, 10 samples (project row) | 10 ps | 5.3 to 7.8 ps | 5.5 to 9.5 ps | 4.9 to 7.3 ps | | model |
| Sampling-point shift with the held value (project row) | 10 ps | 2.8 to 5.2 ps | **10.2 to 16.2 ps** | 2.3 to 4.3 ps | | model |
| Self-checking logic bench failures | 0 | 0 | | | | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | | logic |
| Worst setup and hold slack, sky130hd slow and fast, 5 % derate | 0 ns | 1.944 ns, 0.195 ns | | | | flow |
| Routing and antenna violations | 0 | 0 | | | | flow |
| Timing derate applied, early and late | 5 % | 5 % | | | | flow |
| Stop spread over the 17 latch clocks, extracted with resistance | 10 ps | 1.22 ps | 1.03 ps | 1.36 ps | | stop_tree (tdc_core) |
| Bias loop phase margin at sf and fs (project row) | 55 deg | sf 84.7 deg | fs 87.4 deg | | | ota (bias_crossed) |

Figures in bold miss their limit, and each stands in `signoff/pending` with its reason. The drawn core passes DRC (KLayout and Magic) and LVS in `signoff/tdc_core.toml`, and all four planted faults are caught: the broken OTA compensation by `ota_phase_margin`, the core's missing via by LVS, the core's eighth unit drawn with 1.0 um pMOS starve devices by `model_agreement` (5.4 % at typical), and the decoder slip by the logic bench.

At every corner every test hit read its expected code: a read while en is low, the centres of bins 0, 5, 10 and 15, a hit at the stop edge (bin 0), an overflow hit, a period with no hit, a hit in the clear after a stop, two hits in one period (the first is measured) and the hit in the power window. The jitter row is a stretch row and gates nothing. The static phase error is the mean over the last 50 ns of the power window (0.60 to 0.65 us), where slow_cold has settled. Over the whole 100 ns window slow_cold still reads 73.6 ps (top on commit c4e3f8c), because its loop settles slowly after an overshoot (`slow_cold_settling` in `signoff/pending`).

slow_hot is the lock's fourth corner. There every test hit reads right, but the chain is still 2.3 % short in the phase window, so top misses its lock time, phase error, ripple and ready rows there, and the start-up row misses too; `ready` does not rise in the run, which is right for a loop that has not locked. The loop is slow there: by the waveforms of the design review's R26 run, on earlier circuits, boost ends at its 16-period cap with the chain at 8.9 ns, the unit's delay moves only about 10 ns/V with vcn near 1.15 V, and the pump's up source has under 0.5 V of headroom, so the error falls by about 5 % a period and, run on to 1.4 us, settles towards +89 ps. The bias generator also takes over 200 ns to bring vcp down from vdd there (`doc/failures/startup-slow-hot-from-vdd.md`). Of the core's mismatch rows the latch sigma is met, while the worst unit, the unit sigma in 7 of the 30 samples, the worst latch and the latch's shift with the held value at slow_cold miss (doc/mismatch.md). What is still open is listed in `signoff/pending`, which CI prints.

The top bench also prints these figures, from the same run:

| Figure | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| Start offset, mean of four hits | -28.3 ps | 10.5 ps | -16.3 ps | -15.3 ps |
| vcn when locked | 1.003 V | 1.068 V | 0.996 V | 1.118 V |
| vcp when locked | 0.856 V | 0.439 V | 1.338 V | 0.765 V |
| vcp above the OTA's output sink saturation (ota bench) | 781 mV | 381 mV | 1235 mV | 675 mV |
| Supply current with en low (bias generator on, stops running) | 276 uA | 197 uA | 347 uA | 218 uA |
| ready after en | 0.499 us | 0.640 us | 0.499 us | does not rise |

### Model

The model bench (`benches/model_bench.py`, doc/model.md) runs transistor decks at each corner and sample and feeds their figures to the model. A plain run trims vcn on the extracted DLL chain until 32 units span 10 ns, runs the extracted core at that vcn, and compares the chain's unit there (312.45 to 312.50 ps) with the core's mean unit (309.2 to 309.8 ps). A sampled run finds the core's own lock control, and its 16 units, the 17 latches' sampling points and a .noise estimate of the unit's jitter become the model's line. The code-density test takes 20 million reference periods of Poisson hits at 10 Mhit/s with the first hit after each stop measured, about 57,000 counts a bin. Without mismatch the test gives 0.03 LSB of DNL and 0.11 LSB of INL at every corner, which is the pile-up of the first-hit rule. The DNL and INL rows hold every one of the 10 samples at each of the three first corners. Each sample also draws 1000 lines from its own unit and latch spreads, and the worst whole bin among them is held to the DNL limit as well (`dnl_drawn`), because one sample is one line of a pixel array that holds many.

### CPU time

CPU time of the same `make test` run on this machine's 8 cores, with nothing else running, as `make test` prints it: user and system time of each `signoff run` from GNU time, and for each bench the sum of ngspice's own run time over its runs. Every simulation runs one thread, and the flow runs on two. The three sign-off runs took 35.5 minutes of wall time.

| Configuration | CPU time | Wall time |
|---|---|---|
| bias_crossed | 5.1 min | 2.6 min |
| dll_tdc | 188.0 min | 31.3 min |
| tdc_core | 4.0 min | 1.6 min |
| all | 197.1 min | |

| Bench | Runs | ngspice time, all runs | A run | Budget a run |
|---|---|---|---|---|
| top | 4 | 83.7 min | 19.5 to 21.5 min | 25 min |
| model (plain and sampled) | 34 | 29.8 min | | 1.5 min |
| range | 6 (two temperatures a corner) | 13.6 min | 1.9 to 3.1 min (3.1 at typical, -40 C) | 3 min |
| ota | 4 | 9.9 min | 1.7 to 4.3 min (4.3 at slow_hot) | 3 min |
| startup | 4 | 14.7 min | 2.9 to 5.1 min (5.1 at slow_hot, 3.9 at typical) | 3 min |
| noise | 4 | 7.2 min | 1.5 to 2.4 min | 3 min |
| ota with the planted compensation fault | 4 | 8.6 min | | |
| model with the planted unit fault (plain) | 4 | 6.4 min | | |
| ota at sf and fs (bias_crossed) | 2 | 5.1 min | | |
| logic, flow, decoder fault | 1, 1, 1 | no ngspice | | 1 and 10 min |

The sum, 197.1 minutes, is over the 180 minutes that CI may use on two cores (`ci_cpu_time` in `signoff/pending`). The machine's speed varies from run to run: the sign-off run of commit 4d76aad on this machine took 141.4 minutes, and in this run the ota, startup and range benches, whose circuits only gained the redrawn slice, took 1.65 to 1.8 times as long as there, and one range run, the ota run and two startup runs went over their budgets a run. Most of the total is the four top runs, whose length is set by the slow acquisition at slow_hot and slow_cold, so a faster acquisition will shorten it on any machine.

The recorded runs that CI does not make (power-up, reference gaps, sf and fs, external load, codes read while `ready` is high with the external load, PFD and pump mismatch, crossed corners) and their results, failures included, are in `doc/loop_runs.md` and `doc/crossed_corners.md`. They were made at the three first corners, and the run of codes read while `ready` is high also at slow_hot, on the circuits of commit 71faa39 or earlier, before the unit's first-stage switch and the latch's input inverter were redrawn for mismatch; they have not been made again since (`recorded_runs_redrawn` in `signoff/pending`). In those runs the channel locks and reads every test hit right from power-up with en high, with the largest external load (where `ready` rises 0.09 to 0.14 us after the loop is within 60 ps and no code read while it is high is wrong, at the three first corners), at sf, fs and the four other crossings, and after one, two and three missing reference edges and a 250 ns gap at every locked corner (one missing edge is ridden through, the others restart the loop and it relocks at one period). With mismatch at slow_cold (`make run-mismatch` on commit 07ad77b) one of three samples reads the bin 15 hit as overflow, because its TDC line comes out 2.5 % short against the DLL chain. The core's mismatch runs are in `doc/mismatch.md`, the model in `doc/model.md`, the logic and its flow in `doc/logic.md`, the bias generator's figures in `doc/bias_generator.md`, and the datasheet's plots in `doc/plots.md`.

## Ports of dll_tdc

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

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 100 | | MHz |
| ibias | | 10 | | uA |
| External load on vcn | 0 | | 1 | pF |
| External load on vcp | 0 | | 2 | pF |
| en after ibias is applied | 200 | | | ns |

The bias generator runs whenever ibias flows, and `en` does not gate it. The 200 ns before `en` is the bias generator's start-up limit. With vcn at vdd, as the loop capacitor holds it before en, vcp settles more slowly and misses 200 ns at typical: in a scratch run of the typical startup deck of commit daa95a7 with vcn at 1.8 V, vcp comes within 5 mV of its final 0.293 V at 561 ns from vdd and 556 ns from vss (doc/failures/startup-vcn-at-vdd.md).

## Use

Run the channel at typical (lock, then the test hits, with their codes printed):

    make demo

Run the tests, as CI does:

    make test

`make test` regenerates the gm/ID tables from the PDK and compares them with the committed copy, checks that the generated decks match their generator, runs the unit tests of the measurement code, draws the core, runs `signoff run` whole on each configuration in `signoff/` (the channel, the drawn core and the bias loop at the crossed corners), prints `signoff/pending` and the CPU time taken. It fails on SIGNOFF FAIL or ERROR.

Longer runs are make targets, recorded in `doc/loop_runs.md`, `doc/crossed_corners.md` and `doc/mismatch.md`: `run-powerup`, `run-gaps`, `run-load`, `run-ready`, `run-sf-fs`, `run-crossed`, `run-mismatch`, `crossed-bias` and `crossed-blocks`. Each of the whole-channel runs takes 1.7 GB of memory, so `JOBS` should leave room for them. `make layout` writes the GDS of the slice and the core under `build/gds` and the picture in `doc/tdc_core.png`, and `make slice-row` compares a lone extracted slice with the middle one of a row of three. `make plots` runs the unit-delay sweep and the lock transient and draws the datasheet's plots, and `make plot-linearity LOG=...` draws the DNL and INL of one model bench log (`doc/plots.md`).

## Tools

- `signoff` judges the project against the specification's limits. The project needs it, and only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything still failing is on `signoff/pending`.
- ngspice, the SKY130 PDK under `$PDK_ROOT`, KLayout (for the core's picture), GNU make and GNU time, and Python 3 with NumPy, gdstk and pytest (installed by `.ci/run`).
- Icarus Verilog (iverilog and vvp), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, with the kit's sky130hd platform, for the logic and its flow.
- matplotlib, only for `make plots` and `make plot-linearity`, which install it with pip when it is missing.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `layout/` | the gdstk script that draws the slice and the core, and its picture and check scripts |
| `benches/` | ngspice decks, their shared includes, the generator of the whole-channel decks, the figure and plot scripts, and the model, logic, flow and stop-tree commands |
| `model/` | the behavioural model of the channel and its code-density test |
| `rtl/` | the histogram logic in SystemVerilog |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `runs/` | the configuration and generated decks of the recorded runs |
| `signoff/` | the locked limits, the configurations and the pending list |
| `sizing/` | the gm/ID table generator and its generated tables |
| `doc/` | the datasheet, the design review, notes on the layout, the bias generator, mismatch, the model, the logic, the plots and the recorded runs, and one note for each design failure |
| `tests/` | unit tests of the measurement code, planted faults and test inputs |
