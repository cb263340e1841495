# DLL-locked 16-bin TDC channel in SKY130

This is one time-to-digital converter channel for the SPAD pixel array of a direct time-of-flight sensor, drawn at transistor level in SKY130 at 1.8 V. A 32-unit current-starved delay chain is locked to a 100 MHz reference, so each unit is 312.5 ps at every corner, and a 16-unit TDC line of the same unit, on the same two control voltages, turns the time from a SPAD hit to the next reference edge into a 17-latch thermometer code. Devices are `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` only.

```
 ref ─► loop_ctrl ─► dll_chain: dummy, 32 units, dummy (latch clocks idle)
           │  mask         tap 0 │                      │ tap 32
           └───────────────► pfd ◄──────────────────────┘
                              │ up, dn
                              ▼
                         charge_pump ─► vcn ◄─ loop_cap (2 pF, reset to vdd)
                                         │
                               bias_gen (switching-state replica + ota) ─► vcp
 hit ─► hit_ctrl ─► start ─► tdc_core: dummy, 16 units, dummy ─► q0..q16
 ref ─► hit_ctrl (flop replica, delay_unit, stop buffers) ─► stop ─┘
```

While `en` is low the loop capacitor holds vcn at vdd (the fastest delay) and the PFD is held in reset. When `en` rises, `loop_ctrl` lets the reference into the chain and masks its first edge by holding the PFD's reference-side flop in reset, so tap 32's edge k is compared with tap 0's edge k+1 and the loop slews up to one period. `bias_gen` sets vcp so that each unit's pull-up current matches its pull-down current. Every rising reference edge is a stop, and q0 is `valid`.

## Results

Every figure below comes from one `signoff run signoff/dll_tdc.toml` of commit 2397bb3 on this machine, simulated from the schematic netlists (nothing is drawn or extracted yet). Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C). The range rows run both temperature ends at each corner, and the worst is shown.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Test hits with a wrong code (8 hits) | 0 | 0 | 0 | 0 | top |
| Lock time from enable | 2 us | 0.54 us | 0.43 us | 0.40 us | top |
| Locked chain delay | 0.5 to 1.5 periods | 0.998 | 1.000 | 1.000 | top |
| Mean bin width | 296.9 to 328.1 ps | 310.1 ps | 310.8 ps | 310.1 ps | top |
| Static phase error | 60 ps | 16.9 ps | 2.1 ps | 3.2 ps | top |
| Ripple on vcn and vcp | 10 mV | 4.0 mV | 2.5 mV | 6.2 mV | top |
| Power, 100 MHz and 10 Mhit/s | 0.7 mW | 0.49 mW | | | top |
| 32 units at the fastest control | 10 ns | 4.49 ns | 7.22 ns | 3.31 ns | range |
| 32 units at the pump floor | over 10 ns | over 40 ns | over 40 ns | over 40 ns | range |
| Bias loop phase margin (worst of bare and 2 pF + 1 pF external) | 55 deg | 64.3 deg | 68.1 deg | 62.5 deg | ota |
| Bias start-up, either rail, bare and loaded | 200 ns | 137 ns | 178 ns | 105 ns | startup |
| Jitter at the end of the range (stretch, .noise estimate) | 10 ps | 13.7 ps | 67.3 ps | 20.3 ps | noise |
| DNL, INL, model agreement, logic, flow | | not built | | | |

The top bench also prints these figures, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Start offset, mean of four hits | -10.5 ps | -2.8 ps | 0.0 ps |
| vcn when locked | 0.943 V | 1.017 V | 0.906 V |
| vcp when locked | 0.551 V | 0.155 V | 0.894 V |
| Supply current with en low (idle, bias generator on) | 162 uA | 232 uA | 439 uA |

Every test hit read its expected code at every corner: the centres of bins 0, 5, 10 and 15, a hit at the stop edge (bin 0), an overflow hit, a period with no hit, and the hit in the power window. The jitter row is a stretch row and gates nothing. At slow_cold the locked unit carries very little current at its switching point, so the estimate is far over the 10 ps goal there. What is still open is listed in `signoff/pending`, which CI prints.

### CPU time of each bench at typical

| Bench | CPU time at typical | Budget | Run |
|---|---|---|---|
| top | about 54 min | 25 min | the sign-off run above, three corners in parallel on 8 cores |
| top | 25 min (slow_cold and fast_hot, 1484 s and 1501 s) | 25 min | plain ngspice batch runs of the same deck, `.lib` of the combined models |
| range | about 4.5 min a temperature | 3 min | `signoff sim ... range --corner typical` |
| ota | 22 s | 3 min | `signoff sim ... ota --corner typical` |
| startup | about 1 min 45 s | 3 min | `signoff sim ... startup --corner typical` |
| noise | 1 min 23 s | 3 min | `signoff sim ... noise --corner typical` |

The top bench is over its 25 minute budget in the sign-off run, and the cause of the factor of two against a plain ngspice run of the same deck was not found in this cut. The bench's own time-out is set to 90 minutes, so a loaded CI machine does not cut it short. The whole CI run took about 57 minutes on 8 cores.

## Ports of dll_tdc

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| ref | input | 100 MHz reference; rising edges are used |
| en | input | high to run; low resets the loop to its fastest delay |
| hit | input | SPAD hit, rising edge |
| ibias | input | 10 uA sunk by the channel |
| q0 to q16 | output | thermometer code; latch k samples tap k at each stop and holds it for the period |
| valid | output | a hit was measured at the last stop (q0, buffered) |
| vcn, vcp | output | starve biases for the TDC lines of other channels, at most 1 pF of external load on vcn and 2 pF on vcp |

The bias generator runs whenever ibias flows, and `en` does not gate it. `en` should rise at least 200 ns after ibias is applied, which is the bias generator's start-up limit.

## Use

Run the channel at typical (lock, then the test hits, with their codes printed):

    make demo

Run the tests, as CI does:

    make test

`make test` regenerates the gm/ID tables from the PDK and compares them with the committed copy, runs the unit tests of the measurement code, runs `signoff run signoff/dll_tdc.toml` whole, and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

## Tools

- `signoff` judges the project against the specification's limits. The project needs it, and only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything still failing is on `signoff/pending`.
- ngspice 45, the SKY130 PDK under `$PDK_ROOT`, GNU make, Python 3 with NumPy, and pytest (installed by `.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the figure script of the top bench |
| `signoff/` | the locked limits, the configuration and the pending list |
| `sizing/` | the gm/ID table generator and its generated tables |
| `doc/` | the design review and notes on design failures |
| `tests/` | unit tests of the measurement code |
