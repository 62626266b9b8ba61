# ============================================================================
# sweep_narrow_width.toml   n stack one grid step under Cnt.c
# ============================================================================

[[sweep]]
pcell = "hv_mos_stack"
fixed = {type = "n"}
w     = [0.30, 0.295]
