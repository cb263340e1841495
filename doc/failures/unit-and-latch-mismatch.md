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

The unit's first-stage NMOS switch is drawn at 0.8 um, the width of the unit's NMOS starve, which halves its threshold spread and adds about 0.06 um2 of gate to each tap. hit_ctrl's pads on capture and replica follow the unit's wider input (2.22 um of gate on each).

The latch's input NMOS was first drawn at 0.8 um too. That cut passed every mismatch row it was aimed at, but top at typical read 0.701 mW against the 0.7 mW power limit (sign-off run of commit 5798ed2, stopped after the channel's rows). The idle latches on the DLL chain's 34 taps switch their input inverters on every slow tap edge, and a stronger NMOS draws more crowbar current there. A chain of 17 schematic units with their latches at the typical lock control, without mismatch, scaled to 34 slices (a scratch deck, not committed), drew 162.0 uW with the first cut's devices, 173.3 uW with the wider switch alone and 185.8 uW with both devices at 0.8 um.

The latch's input NMOS is now 0.55 um by 0.25 um, which by the kit's mismatch model spreads a little less than 0.8 by 0.15 and conducts less, with its PMOS at 0.64 um (from 0.84) and the complement inverter's PMOS at 0.64 um (from 1.0), so e is loaded less. In the same scratch decks the chain draws 170.8 uW and the latch row's sigma at typical is 6.3 ps (6.7 ps with the 0.8 um NMOS, 13.6 ps with the first cut). The slice was redrawn; DRC and LVS pass. The first redraw at these sizes failed DRC (ct.4, mcon not covered by li, 38 places): the shorter e and f contacts of the 0.64 um PMOS rows no longer reached the vias of their met2 runs, so each contact's li is now strapped to its via. top at typical then read 0.683 mW (`signoff sim signoff/dll_tdc.toml top --corner typical`).

The model bench on the mended circuits (`signoff sim signoff/dll_tdc.toml model --corner typical,slow_cold,fast_hot --samples 10 -j 7`, the same seeds): `dnl_drawn` 0.163 to 0.250 LSB at typical, 0.169 to 0.246 at slow_cold and 0.149 to 0.235 at fast_hot; DNL 0.152, 0.146 and 0.136 LSB at worst; latch sigma 4.9 to 9.5 ps. The unit sigma reads 2.7 to 4.9 %, over 4 % in 7 samples, where the cut with the latch's input NMOS at 0.8 um had read 2.3 to 3.7 % on the same seeds. Sixteen schematic units at the typical lock control read 3.49 and 3.47 % rms over six seeds with either latch, so the latch's size does not move the unit's spread; the extracted core's devices take their draws in the order of the extracted netlist, which moved with the redrawn slice, and one sample's 16 units estimate a sigma only to about 18 %. The DLL chain's trim locks 7 mV higher on vcn at typical, 0.4 mV lower at slow_cold and 14 mV higher at fast_hot than before the change (1.003, 1.068 and 0.996 V).

Not done: the worst unit, the unit sigma in 7 of 30 samples, the worst latch and the latch's shift with the held value at slow_cold stay over the plan's budgets (signoff/pending). No transistor run of the measurement path with bisected code transitions was made here.
