# ============================================================================
# description_garbled.toml  cell description that is not TOML
# ============================================================================

name = "slice_inv_x1
[[pin]
direction = input
