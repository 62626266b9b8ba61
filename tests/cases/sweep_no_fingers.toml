# ============================================================================
# sweep_no_fingers.toml     stack of no fingers
# ============================================================================

[[sweep]]
pcell   = "hv_mos_stack"
fingers = [1, 0]
