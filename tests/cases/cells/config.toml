# case: a configuration whose command bench leaves the drawn block out of its cell list

[[cell]]
name = "case_drawn"
layout = "build/gds/case_drawn.gds"

[[cell]]
name = "case_plain"
schematic = "tests/cases/cells/block.spice"

[[bench]]
name = "short_list"
command = "python3 -m ragsensewake.offset --body tests/cases/cells/deck.cir"
cell = ["case_plain"]

[[bench]]
name = "full_list"
command = "python3 -m ragsensewake.offset --body tests/cases/cells/deck.cir"
cell = ["case_plain", "case_drawn"]
