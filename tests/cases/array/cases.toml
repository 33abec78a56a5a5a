# the array bench (the source array alone) on stand-in arrays of known
# figures, one a folder:
# signoff sim tests/cases/array/cases.toml array --corner tt -D case=max_last
# max_first and max_last give the figures in their headers; dead must end in
# an error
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
case = "max_first"

[library]
cells = ["pdac_array"]
layout = ""
schematic = "tests/cases/array/$case/{cell}.sp"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "array"
deck = "benches/array.sp"
