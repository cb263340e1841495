# Power-on reset held the hold counter cleared

The first top run of the new loop_ctrl (typical, schematic, `signoff sim signoff/dll_tdc.toml top --corner typical`) showed no edge at tap 0 or tap 32 in 775 ns, vcn at vdd throughout, and every code 0. run never rose.

Cause: the power-on reset's capacitor node (pork) charges to vdd once the supply is up, and it passed through two inverters, so `por` was high whenever the supply was steady. The counter was cleared for good.

Fix: one inverter, so `por` is high only while pork is still low. A short deck of loop_ctrl alone (ref, en and a 10 uA bias, the PFD outputs held low) then showed run at 189 ns, boost until 349 ns and ready at 509 ns for en at 30 ns.
