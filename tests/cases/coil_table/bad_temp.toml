# ------------------------------------------------------------------
# bad_temp.toml   Temperature that is no number
# ------------------------------------------------------------------
[[corner]]
name    = "hot"
temp    = "warm"
params  = {rs_tm2 = 0.0145, rs_tm1 = 0.021}
