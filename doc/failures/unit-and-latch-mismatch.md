# Unit and latch mismatch over the DNL limit in one line of several

## Fault

A transistor run of the measurement path (hit_ctrl and bias_gen from their schematics, the core extracted, fixed-seed mismatch on every device, code transitions found by bisection on the hit time) read a whole-bin DNL of +0.399 LSB at typical and +0.413 LSB at slow_cold in bin 13 of one sample of six, against 0.3 LSB. In that bin a unit 14.5 % over the line's mean met latches 13 and 14 sitting +38 and -40 ps from the mean sampling point. The model's ten samples a corner had drawn no such coincidence (worst 0.242 LSB), and its latch points come from a separate row of latches, so no run of ours put one line's own large unit and opposed latch pair together.

The model bench now draws 1000 lines from each sample's own unit and latch spreads and holds the worst whole-bin DNL among them to 0.3 LSB (row `dnl_drawn`, doc/model.md). On the circuits of commit 2498c64 it read 0.260 to 0.430 LSB at typical, 0.240 to 0.379 at slow_cold and 0.228 to 0.382 at fast_hot, over 0.3 in 18 of the 30 samples (`signoff sim signoff/dll_tdc.toml model --corner typical,slow_cold,fast_hot --samples 10 -j 8`). The spreads behind it were 3.3 to 5.4 % unit sigma and 7.4 to 20.6 ps latch sigma.

## Cause

Each spread came from one small NMOS device whose threshold is read against a slow edge. The unit's first-stage switch (0.42 um by 0.15 um) turns on part-way up the previous unit's 260 ps edge, and the latch's input inverter NMOS (the same size) switches on the tap's edge. The kit's threshold mismatch grows faster than 1/sqrt(WL) at that size, because its narrow- and short-channel terms multiply it by about 4.

Found with copies of the model bench's decks at typical (seeds 1 to 6, in a scratch folder, not committed), in which one device at a time was given `mult=10000`. In the kit's model `mult` scales only the threshold spread, not the device, so this takes that device's mismatch out and leaves the circuit as it is:

| Device with its threshold spread taken out | Unit sigma at typical | Latch sigma at typical |
|---|---|---|
| none | 5.0 % | 13.6 ps |
| unit first-stage NMOS switch | 2.8 % | |
| unit second-stage NMOS switch | 5.0 % | |
| unit NMOS starves | 4.6 % | |
| unit PMOS starves | 4.7 % | |
| unit PMOS switches | 4.8 % | |
| latch input NMOS | | 4.6 ps |
| latch input PMOS | | 13.6 ps |

The unit deck was 16 schematic units with their latches at the corner's lock control without mismatch; the latch deck was the model bench's latch row. The second-stage switch acts on the falling edge, which no latch reads.

## Fix

The unit's first-stage NMOS switch and the latch's input NMOS are drawn at 0.8 um, the width of the unit's NMOS starve, which halves their threshold spread and adds about 0.06 um2 of gate to each tap. hit_ctrl's pads on capture and replica follow the unit's wider input (2.22 um of gate on each). The slice was redrawn; DRC and LVS pass.

The same model bench run on the mended circuits: `dnl_drawn` 0.165 to 0.236 LSB at typical, 0.152 to 0.263 at slow_cold and 0.136 to 0.217 at fast_hot; DNL 0.132, 0.149 and 0.114 LSB at worst; unit sigma 2.3 to 3.7 % and latch sigma 4.4 to 10.4 ps. The wider devices load the taps, and the DLL chain's trim in the same runs locks 15, 6 and 23 mV higher on vcn at typical, slow_cold and fast_hot (1.011, 1.075 and 1.005 V).

Not done: the latch's sampling-point worst and its shift with the held value at slow_cold, and the worst unit, stay over the plan's budgets (signoff/pending). No transistor run of the measurement path with bisected code transitions was made here.
