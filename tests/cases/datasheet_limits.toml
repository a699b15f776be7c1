# datasheet_limits.toml: corners and rows of the specification, trimmed for the datasheet tests
kind = "models"
kit  = "asap7"

[models]
no_liberty = "the receiver is judged by its own benches"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = { res_scale = 1.0, cap_scale = 1.0 }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 105
params  = { res_scale = 1.1, cap_scale = 1.1 }

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = 0
params  = { res_scale = 0.9, cap_scale = 0.9 }

[[spec]]
name   = "prbs7_long"
figure = "lane.errors"
max    = 0
unit   = "bits"
about  = "PRBS7 bit errors, long channel with aggressors (transistors)"

[[spec]]
name    = "eye_long_4aggr"
figure  = "model.eye_long_4aggr_ui"
min     = 0.20
unit    = "UI"
stretch = true
about   = "estimated eye width at 1e-12, long channel with four aggressors (model)"

[[spec]]
name   = "ctle_peak_min"
figure = "ctle.peak_min_db"
max    = 1.5
unit   = "dB"
about  = "CTLE peaking at 6 GHz over DC, minimum code (transistors)"

[[spec]]
name   = "return_loss"
figure = "term.rl_min_db"
min    = 10
unit   = "dB"
about  = "differential return loss up to 6 GHz, pad included (transistors)"

[[spec]]
name    = "offset_untrimmed"
figure  = "offset.untrimmed_mv"
stretch = true
unit    = "mV"
about   = "input-referred offset before trim, worst fixed seed, reported (transistors)"

[[spec]]
name    = "flow_route"
figure  = "flow.route_violations"
max     = 0
unit    = "violations"
corners = ["tt"]
reason  = "the flow's router check reads no transistor corner"
about   = "detailed-route violations of the routed logic"
