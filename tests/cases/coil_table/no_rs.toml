# ------------------------------------------------------------------
# no_rs.toml   Corner without rs_tm1
# ------------------------------------------------------------------
[[corner]]
name    = "hot"
temp    = 125
params  = {rs_tm2 = 0.0145}
