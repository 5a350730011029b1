# ------------------------------------------------------------------
# unmarked.tcl   An outline entry not marked as an estimate
# ------------------------------------------------------------------

cmlbuf {
    reason     {cascode CML buffer, not signed off yet}
    arithmetic {as layout/blocks/vco_outlines.tcl}
    bbox       {0.000 0.000 42.550 37.280}
    pins       {inp {m6 40.550 33.280 42.550 35.280} inn {m6 40.550 29.280 42.550 31.280}}
    tank       {inp inn}
}
