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

RESULTS_TABLE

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
