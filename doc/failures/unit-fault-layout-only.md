# Planted unit fault that broke the extraction

The planted fault for the model is one unit of the core drawn at the wrong size, which must move model_agreement. The first two patches changed only `layout/tdc_core.py`, and the model bench at typical on a patched copy (`signoff sim signoff/dll_tdc.toml model --corner typical --samples 0`, after `make layout`) did not run: the line deck reported `tap 0 did not switch`, with singular-matrix warnings on nets of the core and no node `xcore.t16`.

Cause: the first patch drew the unit's nMOS starve devices at twice their length, which moves every later contact of the row while the straps and gate contacts stay where they were drawn (by reading the patch; LVS was not run on it). The second drew the pMOS starve devices 1.0 um wide, but the poly strap from their vcp contact still ended at the edge of the 4.0 um devices, about 3 um short of the narrow gates, which LVS of the patched core showed (`port vcp lacks 2 pfet_01v8 gate`). With the core no longer matching its schematic, the extraction also lost the tap names that the benches probe. A crash is no catch, so neither patch was a fault.

Fix (63aa170): the patch draws the eighth unit's pMOS starve devices 1.0 um wide with the poly strap reaching their narrower edge, and gives `cells/tdc_core.spice` the same narrow unit, so the patched core passes LVS against its patched schematic and keeps its names. The model bench at typical then gives 595 ps for that unit, a mean bin of 330.0 ps against the chain's 312.4 ps and an agreement of 5.3 %, which fails the 2 % row.
