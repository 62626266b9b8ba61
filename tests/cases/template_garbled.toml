# ============================================================================
# template_garbled.toml     slice template that is not TOML
# ============================================================================

[site
name  = "hvslice_site"
width = 0.48 0.48
tracks = = 13
