# Start-up pull-down stayed on at lock

After the replica followed the stronger unit, the pull-down that brings vcp down from vdd at start-up stayed on at the typical lock point. Its gate (pull) sat at 0.74 V, and it sank about 25 uA from vcp that the OTA's output device had to supply (OTA supply current 76 uA, against 51 uA once fixed, ota bench at typical). It also closed a second loop from vcp to vcp, which raised the loop's crossover, and its share into the OTA's comp node moved vcp by about 20 mV.

Cause: the pull-down compares a small pFET copy of the starve, gate at vcp, with a long nFET copy at vcn. The copies were sized for the earlier unit (starve W 2.0, L 0.3), whose lock point had vcp near 0.55 V at typical. The stronger unit locks with vcp near 0.86 V at typical and 1.35 V at fast_hot, where the L = 1 um copy carried less than the nFET copy.

A first fix (pFET copy W 0.42, L 0.25, nFET copy L 8) turned it off at typical but not at fast_hot. There the comparison node sat 0.5 V below vdd and the ota bench gave 27.6 degrees with 2 pF at the lock point (`signoff sim signoff/dll_tdc.toml ota --corner fast_hot`).

Fix: the pFET copy is W 0.84, L 0.15 (the unit's length) and the nFET copy L 16. A pFET of about 70 nA from the shunt's mirror holds the comparison node at vdd once the pull-up wins, so the mirror into comp is fully off at lock. The mirror into comp was made 19 times (it was 5 times), so that it carries the compensation capacitor's current while vcp falls. With this the ota bench gives 85.9, 87.7 and 86.4 degrees at typical, slow_cold and fast_hot. The startup bench still fails at slow_cold with 2 pF (see the note on it).
