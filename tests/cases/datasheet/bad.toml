# tests/datasheet.test: a configuration with a line that is no TOML the reader knows.
[[spec]]
name = "gain_pos"
figure = "gain.err_pos_pct"
min = [-3,
  3]
