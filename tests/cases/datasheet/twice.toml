# tests/datasheet.test: a row given twice.
[[spec]]
name = "gain_pos"
figure = "gain.err_pos_pct"

[[spec]]
name = "gain_pos"
figure = "gain.err_neg_pct"
