# ------------------------------------------------------------------
# clean.toml   Two corners and a row
# ------------------------------------------------------------------
kind = "analog"

[[corner]]
name    = "hot"
temp    = 125
params  = {rs_tm2 = 0.0145, rs_tm1 = 0.021}

[[corner]]
name    = "cold"
process = "ff"
temp    = -40
params  = {rs_tm2 = 0.0075, rs_tm1 = 0.015}

[[row]]
name = "l"
limit = "anything at all"
