include = "signoff/tdc_core.limits.toml"

[library]
cells = ["tdc_slice", "tdc_row3"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "tdc_slice"
schematic = ["cells/tdc_slice.spice", "cells/delay_unit.spice", "cells/sample_latch.spice"]

[[cell]]
name = "tdc_row3"
schematic = "tests/cases/tdc_row3.spice"
