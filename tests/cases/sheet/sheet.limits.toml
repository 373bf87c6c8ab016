kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
params = {vdd_hs = 1.62}

[[spec]]
name = "delay"
figure = "link.delay_ns"
max = 25
unit = "ns"
about = "largest tPLH or tPHL"

[[spec]]
name = "bias_start"
figure = "powerup.bias_ls_ua"
min = 1
unit = "uA"
about = "bias current after the ramps; a stuck bias carries only leakage"

[[spec]]
name = "sensitivity"
figure = "sens.carrier_mv"
max = 30
samples = 3
statistic = "3sigma"
unit = "mV"
about = "smallest detected carrier"

[[spec]]
name = "cmti"
figure = "cmti.toggles"
max = 0
at = {data = [0, 1], ramp_ns = 20}
corners = ["tt"]
unit = "edges"
about = "output edges during the slew"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 12
corners = ["tt"]
unit = "mW"
about = "both supplies at tt"

[[spec]]
name = "ber"
figure = "model.ber_decades"
min = 12
unit = "decades"
about = "model: -log10 of the bit error rate"

[[spec]]
name = "delay_stretch"
figure = "link.delay_ns"
max = 15
corners = ["tt"]
stretch = true
unit = "ns"
about = "stretch: delay at tt"
