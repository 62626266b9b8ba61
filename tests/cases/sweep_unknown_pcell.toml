# ============================================================================
# sweep_unknown_pcell.toml  sweep of a PCell the library lacks
# ============================================================================

[[sweep]]
pcell = "hv_mos_ladder"
w     = [0.30, 0.74]
