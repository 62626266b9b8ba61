# zeroflip-hvslice

## 1 Design

zeroflip-hvslice is a library of upset-hardened register slices for the 3.3 V domain of IHP SG13G2, meant for radiation-tolerant configuration and housekeeping registers. Every transistor is an sg13_hv_nmos or sg13_hv_pmos with a 0.45 um gate, drawn by the library's own KLayout PCells (`hvslice`: hv_mos_stack, hv_inverter, hv_tgate). All slices share one template, `template/slice.toml`, which sets the 0.48 x 5.46 um site, the Metal1 rails and tracks, the Metal2 pin tracks, the device bands, wells, implants and taps. Any slice therefore abuts any other in a row, in every flip.

Each cell has a layout script, a hand-written schematic and a cell description in `cells/CELL/`. The layout is rebuilt from source on every build, and the LEF abstract is generated from that GDS and the template.

## 2 Cells

The cells drawn so far are listed below. Areas come from the LEF abstracts (`make reports`, reports/area.md).

| Cell | Function | Transistors | Size (um) | Area (um2) |
|---|---|---|---|---|
| slice_inv_x1 | Y = !A | 2 | 1.44 x 5.46 | 7.86 |
| slice_tgff_x1 | Q = D at rising CLK | 24 | 11.52 x 5.46 | 62.90 |
| slice_fill | filler, rails, wells, implants and taps | 0 | 0.48 x 5.46 | 2.62 |

The inverter has Wn = 0.74 um and Wp = 1.80 um. Its rise over fall delay at a fanout of four is judged at the typical corner by the bench `inv_balance` under `signoff run` (spec rows inv_rise_over_fall_max and _min, 0.8333 to 1.2).

The TGFF slice (slice_tgff_x1) is the baseline that the hardened flip-flops are measured against. It is three diffusion strips of hv_mos_stack devices (Wn = 0.45 um, Wp = 1.05 um) under a channel of seven Metal1 rows, with Metal2 straps joining the n and p columns. D, CLK and Q sit on the first, second and last Metal2 tracks, and the storage nodes m1, m2, mf, s1, s2 and sf carry Metal1 labels for probes. Its area is 1.28 times that of the kit's 1.2 V sg13g2_dfrbpq_1 (reports/area.md), and `signoff run` holds it to the library's goal of 80 um2.

## 3 Commands

The build needs Python 3.11 and the tools of the machine image (KLayout, Magic, Netgen, ngspice and `signoff`). Both commands create the Python environment in `.venv` from requirements.txt when it is missing.

| Command | Does |
|---|---|
| `make` | builds every GDS into build/gds and every LEF into build/lef |
| `make test` | runs pytest, then `signoff run signoff/hvslice.toml` on what was just built, then prints signoff/pending |
| `make views` | copies the built LEF files over the committed ones |
| `make reports` | writes reports/area.md from the committed LEF files |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |

## 4 Sign-off

`signoff` is a required tool, installed on the machine and not part of this repository. It judges the built views against the kit's DRC and LVS decks, the abutment of the row cells, the LEF abstracts and, from step B on, the Liberty and Verilog views. Its configuration is signoff/hvslice.toml, which includes the locked limits in signoff/hvslice.limits.toml.

The last line of a run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending with its reason. That list also holds every cell, view, study and fault not built yet, and no release is cut while it holds a row.
