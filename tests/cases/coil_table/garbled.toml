# ------------------------------------------------------------------
# garbled.toml   Corner line that is no key and value
# ------------------------------------------------------------------
[[corner]]
name    = "hot"
temp    125
params  = {rs_tm2 = 0.0145, rs_tm1 = 0.021}
