# ------------------------------------------------------------------
# twice.toml   One corner given twice
# ------------------------------------------------------------------
[[corner]]
name    = "hot"
temp    = 125
params  = {rs_tm2 = 0.0145, rs_tm1 = 0.021}

[[corner]]
name    = "hot"
temp    = 27
params  = {rs_tm2 = 0.011, rs_tm1 = 0.018}
