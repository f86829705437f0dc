# tests/datasheet.test: a configuration that includes limits.toml and adds a row of its own.
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "loop"
deck = "tb/loop.sp"
minutes = 10

[[spec]]
name = "gain_pos"
figure = "gain.err_pos_pct"
min = -3
max = 3
unit = "%"
