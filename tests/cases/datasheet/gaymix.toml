include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["core", "ifbuf", "bias"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = ["cells/core.sp"]
parasitics = "c"

[[spec]]
name = "if_dc"
figure = "op.if_dc_v"
min = 0.3
unit = "V"
about = "IF output DC level"
