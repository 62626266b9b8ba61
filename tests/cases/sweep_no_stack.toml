# ============================================================================
# sweep_no_stack.toml       stack of no gates in series
# ============================================================================

[[sweep]]
pcell = "hv_mos_stack"
stack = [1, 0]
