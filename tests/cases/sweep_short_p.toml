# ============================================================================
# sweep_short_p.toml        p stack one grid step under Gat.a4
# ============================================================================

[[sweep]]
pcell = "hv_mos_stack"
fixed = {type = "p"}
l     = [0.40, 0.395]
