# the sink_array bench on stand-in arrays of known figures, one a folder:
# signoff sim tests/cases/sink_array/cases.toml sink_array --corner tt -D case=worst_last
# worst_first and worst_last print the figures in their headers; dead and
# reversed must end in an error
kind = "analog"
kit = "ihp-sg13g2"

# the corners of signoff/benstim.limits.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.32}

[vars]
case = "worst_first"

[library]
cells = ["ndac_array"]
layout = ""
schematic = "tests/cases/sink_array/$case/{cell}.sp"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "sink_array"
deck = "benches/sink_array.sp"
