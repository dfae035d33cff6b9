[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.08
temp    = -20
cap     = "wcs"
