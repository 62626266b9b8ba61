# ============================================================================
# sweep_least.toml          every lower limit met exactly
# ============================================================================

[[sweep]]
pcell   = "hv_mos_stack"
fixed   = {type = "n"}
w       = [0.30]
l       = [0.45]
fingers = [1]
stack   = [1]

[[sweep]]
pcell = "hv_mos_stack"
fixed = {type = "p", w = 0.30}
l     = [0.40]
