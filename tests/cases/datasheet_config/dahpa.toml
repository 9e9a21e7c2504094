include = "tests/cases/datasheet_config/limits.toml"

[[cell]]
name = "blk_drawn"
layout = "build/layout/blk_drawn.gds"
schematic = "cells/blk_drawn.spice"

[[cell]]
name = "blk_plain"
schematic = "cells/blk_plain.spice"

[[spec]]
name = "offset"
figure = "blk.offset_v"
min = -0.1
max = 0.1
unit = "V"
about = "Offset under mismatch"
