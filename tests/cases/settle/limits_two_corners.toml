# Test limits: two corners only, and ss_hot without its load parameter

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {tclk = 200e-9, tamp = 100e-9, cload = 1e-12}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85
res = "wcs"
cap = "wcs"
params = {tclk = 200e-9, tamp = 100e-9}
