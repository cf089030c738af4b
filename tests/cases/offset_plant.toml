# A configuration for tests/test_offset_measure.py only: the offset bench with a known offset
# planted in front of the comparator, to test the bench's own threshold search (DR-4). The
# test writes the planted decks into build/tests/ from benches/offset.sp; nothing here is a row.
kind = "models"
kit = "ihp-sg13g2"
include = "signoff/corners.toml"

[models]
no_liberty = "a test of a bench's measurement; no Liberty view is judged"

[library]
cells = ["bbamp", "cmp"]
schematic = "spice/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "plant_zero"
deck = "build/tests/offset_plant_zero.sp"

[[bench]]
name = "plant_plus"
deck = "build/tests/offset_plant_plus.sp"

[[bench]]
name = "plant_minus"
deck = "build/tests/offset_plant_minus.sp"

[[bench]]
name = "plant_never"
deck = "build/tests/offset_plant_never.sp"

[[bench]]
name = "plant_early"
deck = "build/tests/offset_plant_early.sp"
