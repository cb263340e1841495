# DLL-locked 16-bin TDC channel in SKY130

This is one time-to-digital converter channel for the SPAD pixel array of a direct time-of-flight sensor, at transistor level in SKY130 at 1.8 V. A 32-unit current-starved delay chain is locked to a 100 MHz reference, so each unit is 312.5 ps at every corner, and a 16-unit TDC line of the same unit, on the same two control voltages, turns the time from a SPAD hit to the next reference edge into a 17-latch thermometer code. Devices are `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` only. The TDC line and the slice that builds both lines are drawn, and every bench simulates both lines extracted.

```
 ref ─► loop_ctrl ─► dll_chain: dummy, 32 units, dummy (34 drawn slices)
        │ │ │ mask      tap 0 │        taps 23, 33 │        │ tap 32
        │ │ └───────────► pfd ◄──────────────────────────────┘
        │ │ boost           │ up, dn         (near lock, slip)
        │ └──────────► charge_pump ─► vcn ◄─ loop_cap (2 pF, reset to vdd while run is low)
        │ run, ready                   │
        │                    bias_gen (switching-state replica + ota) ─► vcp
 hit ─► hit_ctrl ─► start ─► tdc_core: dummy, 16 units, dummy (drawn) ─► q0..q16
 ref ─► hit_ctrl (flop replica, stop unit, buffers) ─► stop ─┘
```

While `en` is low the loop capacitor holds vcn at vdd (the fastest delay) and the PFD is held in reset. When `en` rises, `loop_ctrl` counts 16 reference periods before it raises `run`, which lets the loop capacitor go and the reference into the chain. The first reference edge is masked by holding the PFD's reference-side flop in reset, so tap 32's edge k is compared with tap 0's edge k+1. Until the chain is within a unit of one period (tap 23 high and tap 33 low at a tap 0 edge), `boost` adds 20 uA to each side of the 10 uA pump. `ready` rises 48 periods after `en`, and the histogram logic counts only while it is high. A reference loss (dn held for about 40 ns, timed by a copy of ibias on a MIM capacitor) or a slip (an up-led first comparison, or tap 23 low at a tap 0 edge once ready) restarts the count. `bias_gen` sets vcp so that each unit's pull-up current matches its pull-down current. Every rising reference edge is a stop, and q0 is `valid`.

## Results

@@RESULTS@@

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
| ready | output | high 48 periods after en (or after a restart); codes count only while it is high |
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

The bias generator runs whenever ibias flows, and `en` does not gate it. The 200 ns before `en` is the bias generator's start-up limit.

## Use

Run the channel at typical (lock, then the test hits, with their codes printed):

    make demo

Run the tests, as CI does:

    make test

`make test` regenerates the gm/ID tables from the PDK and compares them with the committed copy, checks that the generated decks match their generator, runs the unit tests of the measurement code, draws the core, runs `signoff run` whole on each configuration in `signoff/` (the channel, the drawn core and the bias loop at the crossed corners), prints `signoff/pending` and the CPU time taken. It fails on SIGNOFF FAIL or ERROR.

Longer runs are make targets, recorded in `doc/loop_runs.md`, `doc/crossed_corners.md` and `doc/mismatch.md`: `run-powerup`, `run-gaps`, `run-load`, `run-sf-fs`, `run-mismatch` and `crossed-bias`. `make layout` writes the GDS of the slice and the core under `build/gds` and the picture in `doc/tdc_core.png`, and `make slice-row` compares a lone extracted slice with the middle one of a row of three.

## Tools

- `signoff` judges the project against the specification's limits. The project needs it, and only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything still failing is on `signoff/pending`.
- ngspice, the SKY130 PDK under `$PDK_ROOT`, KLayout (for the core's picture), GNU make and GNU time, and Python 3 with NumPy, gdstk and pytest (installed by `.ci/run`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `layout/` | the gdstk script that draws the slice and the core, and its picture and check scripts |
| `benches/` | ngspice decks, their shared includes, the generator of the whole-channel decks and the figure scripts |
| `runs/` | the configuration and generated decks of the recorded runs |
| `signoff/` | the locked limits, the configurations and the pending list |
| `sizing/` | the gm/ID table generator and its generated tables |
| `doc/` | the design review, notes on the layout, the bias generator, mismatch and the recorded runs, and one note for each design failure |
| `tests/` | unit tests of the measurement code, planted faults and test inputs |
