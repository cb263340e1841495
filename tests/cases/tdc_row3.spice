* three line slices in a row, as the DLL chain places them
.subckt tdc_row3 a b c d clk0 clk1 clk2 q0 q1 q2 vcn vcp vdd vss
x0 a b clk0 q0 vcn vcp vdd vss tdc_slice
x1 b c clk1 q1 vcn vcp vdd vss tdc_slice
x2 c d clk2 q2 vcn vcp vdd vss tdc_slice
.ends
