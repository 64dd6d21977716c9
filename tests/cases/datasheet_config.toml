include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["fcore", "gm_in"]   # leaf cells only

[[cell]]
name = "fcore"
layout = "build/layout/fcore.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "vret_shift"
figure = "vret.vret_shift_mv"
max = 10
unit = "mV"
about = "vret moves at most 10 mV"
