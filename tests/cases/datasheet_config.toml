# ======================================================================================================================
# datasheet_config.toml  Configuration of the datasheet generator's tests
# ======================================================================================================================
name = "demo"
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["vco", "cmlbuf", "quadgen"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "quadgen"
layout = "build/layout/quadgen.gds"

[[bench]]
name = "vco"
command = "python3 benches/vco.py"
cell = ["vco"]

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"
cell = ["vco"]

[[bench]]
name = "noise"
command = "python3 benches/noise.py"
cell = ["vco", "cmlbuf", "quadgen"]

[[bench]]
name = "spur"
command = "python3 benches/spur.py"
cell = ["vco"]

[[bench]]
name = "quad"
command = "python3 benches/quad.py"
cell = ["cmlbuf", "quadgen"]

[[bench]]
name = "logic"
command = "python3 tb/run.py"
no_corners = "a logic simulation has no process corner"

[[bench]]
name = "flow"
command = "python3 flow/pnr.py"
no_corners = "the flow times its own corners"
