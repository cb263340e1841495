# Ones count on the half-cycle path

The first histogram logic counted the ones of q0 to q16 straight after the falling-edge capture registers, in front of the rising-edge hit register. Through the stock flow at the kit's slow sky130hd corner (`ss_n40C_1v60`, 5 % derate) it missed setup by 5.74 ns (`signoff sim signoff/dll_tdc.toml flow` on the logic's first version).

Cause: the capture registers take the code on the falling edge, so whatever follows them before a rising-edge register has half a period, 5 ns less uncertainty and derate, and a 17-input adder tree at 1.60 V and -40 C takes several times that.

Fix: the path from the falling-edge registers into the rising-edge ones carries no logic, and the count takes two full-period stages, ones in three groups of six latches, then their sum (doc/logic.md). The same flow then gave 1.944 ns of setup slack and 0.195 ns of hold slack over both corners, on commit b87a8bf and again in the sign-off run of bbb2cbc.
