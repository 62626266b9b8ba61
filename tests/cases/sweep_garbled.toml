# ============================================================================
# sweep_garbled.toml        sweep file that is not TOML
# ============================================================================

[[sweep]
pcell   = "hv_mos_stack"
w       = [0.30, 0.54
l       = = 0.45
