# datasheet_config.toml: project rows and benches, trimmed for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "term"
deck = "benches/term.sp"

[[spec]]
name   = "slice_gain"
figure = "slice.gain_ps_per_v"
min    = 50
unit   = "ps/V"
about  = "small-signal gain of one half's static vrx-to-PD-time transfer (transistors)"

[[spec]]
name   = "trim_step"
figure = "trim.trim_step_mv"
max    = 1.9
unit   = "mV"
about  = "largest move of the data PD time difference a code, referred to vrx (transistors)"

[[spec]]
name    = "tap_range_wire"
figure  = "tap.range_ps"
min     = 3
unit    = "ps"
corners = ["tt"]
reason  = "the wire loads are swept at the typical corner"
at      = {wire_scale = [0.5, 2]}
about   = "tap-weight delay range with the wire loads halved and doubled (transistors)"
