* one line slice: delay unit, tap wire and sampling latch
.subckt tdc_slice in out clk q vcn vcp vdd vss
xunit in out vcn vcp vdd vss delay_unit
xlatch out clk q vdd vss sample_latch
.ends
