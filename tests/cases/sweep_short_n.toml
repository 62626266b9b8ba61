# ============================================================================
# sweep_short_n.toml        n stack one grid step under Gat.a3
# ============================================================================

[[sweep]]
pcell = "hv_mos_stack"
fixed = {type = "n"}
l     = [0.45, 0.445]
