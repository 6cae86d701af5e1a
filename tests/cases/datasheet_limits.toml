# ======================================================================================================================
# datasheet_limits.toml  Limits of the datasheet generator's tests, not a specification
# ======================================================================================================================

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "fmax_filter"
figure = "vco.fmax_filter_ghz"
min = 3.91
unit = "GHz"

[[spec]]
name = "fmax_fallback"
figure = "vco.fmax_fallback_ghz"
min = 3.91
unit = "GHz"

[[spec]]
name = "bw_filter"
figure = "model.bw_filter_mhz"
min = 1.0
max = 2.0
unit = "MHz"

[[spec]]
name = "bw_fallback"
figure = "model.bw_fallback_mhz"
min = 1.0
max = 2.0
unit = "MHz"

[[spec]]
name = "lock_filter"
figure = "model.lock_filter_us"
max = 20
unit = "us"

[[spec]]
name = "lock_fallback"
figure = "model.lock_fallback_us"
max = 20
unit = "us"

[[spec]]
name = "rj_filter"
figure = "noise.rj_filter_ps"
max = 1.5
unit = "ps rms"

[[spec]]
name = "rj_fallback"
figure = "noise.rj_fallback_ps"
max = 2.0
unit = "ps rms"

[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "quad_err"
figure = "quad.quad_err_deg"
max = 2.0
unit = "deg"
corners = ["ss"]
samples = 20

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "calfail"
figure = "logic.calfail_flagged"
min = 1
corners = ["tt"]

[[spec]]
name = "setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
