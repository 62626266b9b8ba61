# ============================================================================
# template_missing_key.toml slice template whose rails have no width
# ============================================================================

[site]
name        = "hvslice_site"
width       = 0.48
tracks      = 13
track_pitch = 0.42
class       = "CORE"
symmetry    = "Y"

[rails]

[metal1]
width       = 0.16
first_track = 2
last_track  = 11

[metal2]
offset      = 0.24
pitch       = 0.48
width       = 0.20
pin_inset   = 0.36
d_track     = 0
clk_track   = 1
q_track     = 0

[nmos]
gate_bottom = 0.58
gate_top    = 1.36

[pmos]
gate_bottom = 2.16
gate_top    = 4.88

[nwell]
bottom        = 1.67
top_over_vdd  = 0.39
side_overhang = 0.24

[psd]
pmos_gate_grow = 0.40
tap_grow       = 0.03
side_overhang  = 0.11

[thickgateox]
grow        = 0.42

[digibnd]
grow        = 0.42

[taps]
activ_height   = 0.30
contact_offset = 0.24
contact_pitch  = 0.48
