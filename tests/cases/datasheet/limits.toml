# A small locked-style limits file for tests/datasheet.test: corners and rows.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
params = {fclk = 100e3}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"   # a comment after a value
cap = "wcs"
params = {fclk = 100e3}

[[spec]]
name = "nonlinearity"
figure = "linearity.inl_pct"
max = 0.5
unit = "% FS"
at = {vdd = 1.08}
about = "largest deviation from the least-squares line # not a comment"

[[spec]]
name = "offset"
figure = "offset.vout_mv"
min = -8
max = 8
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "residual_p230"
figure = "cal.residual_mv"
min = -12
max = 12
unit = "mV"
at = {mis = 230e-15}

[[spec]]
name = "residual_m170"
figure = "cal.residual_mv"
min = -12
max = 12
unit = "mV"
at = {mis = -170e-15}

[[spec]]
name = "ota_pm"
figure = "loop.pm_dm_deg"
min = 60
unit = "deg"

[[spec]]
name = "cmfb_pm"
figure = "loop.pm_cm_deg"
min = 60
unit = "deg"

[[spec]]
name = "buffer_pm"
figure = "loop.pm_buf_deg"
min = 60
unit = "deg"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 550
unit = "uA"
corners = ["typ"]

[[spec]]
name = "model_gain"
figure = "model.gain_diff_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 50
unit = "uV"
stretch = true
