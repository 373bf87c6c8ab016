include = "tests/cases/sheet/sheet.limits.toml"

[[spec]]
name = "pre_gain"
figure = "pre_ac.gain_db_min"
min = 20
unit = "dB"
about = "preamplifier gain over the band"
