# ============================================================================
# flow.tcl                  OpenROAD place and route of hk_regs
# ============================================================================

set out  build/block
set kit  $::env(PDK_ROOT)/ihp-sg13g2
set seed 42
source $out/template.tcl

# ---------------------------------------------------------------- design
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef template/hvslice_site.lef
foreach cell {slice_inv_x1 slice_buf_x2 slice_tgff_x1 slice_frff_x1 slice_dfrff_x1 slice_fill slice_tap slice_tie slice_nand2 slice_ggff_x1} {
    read_lef cells/$cell/$cell.lef
}

define_corners tt ss
read_liberty -corner tt lib/hvslice_typ_3p30V_25C.lib
read_liberty -corner ss lib/hvslice_slow_3p00V_125C.lib
read_verilog $out/hk_regs.synth.v
link_design hk_regs
read_sdc block/hk_regs.sdc

# ---------------------------------------------------------------- floorplan
# The core starts on a whole site and a whole row, so cell pins fall on the
# Metal2 tracks and the rails on Metal1 tracks.
set sites 114
set rows  14
set margin_x [expr {12 * $template(site_width)}]
set margin_y $template(row_height)
set core_x [expr {$sites * $template(site_width)}]
set core_y [expr {$rows * $template(row_height)}]
initialize_floorplan -site $template(site) \
    -die_area  [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]

foreach layer {Metal1 Metal3 Metal5} {
    make_tracks $layer -x_offset $template(m2_offset) -x_pitch $template(m2_pitch) \
        -y_offset $template(m1_offset) -y_pitch $template(m1_pitch)
}
foreach layer {Metal2 Metal4} {
    make_tracks $layer -x_offset $template(m2_offset) -x_pitch $template(m2_pitch) \
        -y_offset $template(m1_offset) -y_pitch $template(m1_pitch)
}

# every row ends in a slice_tap on each side
tapcell -endcap_master slice_tap -endcap_prefix ENDCAP_

# ---------------------------------------------------------------- power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
# Metal3 straps run along the middle of a row, clear of the rails' via stacks.
add_pdn_stripe -grid core -layer Metal1 -width $template(rail_width) -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 19.20 -offset 4.80
add_pdn_stripe -grid core -layer Metal3 -width 1.20 -pitch 21.84 -offset 2.13
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen

# ---------------------------------------------------------------- placement
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.65
detailed_placement
check_placement -verbose

# ---------------------------------------------------------------- clock tree
set_wire_rc -signal -layer Metal3
set_wire_rc -clock  -layer Metal4
estimate_parasitics -placement
# The dummy loads that CTS would add to balance its branches are
# inverters, so they are left out and the tree holds slice_buf_x2 alone.
clock_tree_synthesis -root_buf slice_buf_x2 -buf_list slice_buf_x2 -dont_use_dummy_load
set_propagated_clock [all_clocks]
# the tree's buffers are new instances, so their rails are joined again
global_connect
detailed_placement
check_placement -verbose

# ---------------------------------------------------------------- routing
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
estimate_parasitics -global_routing
detailed_route -output_drc $out/route_drc.rpt -or_seed $seed -verbose 1
set route_violations [detailed_route_num_drvs]
filler_placement slice_fill
check_placement

# ---------------------------------------------------------------- results
write_db $out/hk_regs.odb
write_def $out/hk_regs.def
write_verilog $out/hk_regs.v

# Parasitics are the global route's estimate from the kit's layer RC.
proc figure {channel name value} {
    puts $channel [format "%-24s %s" $name $value]
}

set figures [open $out/figures.txt w]
foreach corner {tt ss} {
    figure $figures setup_slack_$corner [sta::worst_slack -corner $corner -max]
    figure $figures hold_slack_$corner  [sta::worst_slack -corner $corner -min]
}
set block [ord::get_db_block]
set die  [$block getDieArea]
set core [$block getCoreArea]
figure $figures route_violations $route_violations
figure $figures max_cap_violations [sta::max_capacitance_violation_count]
figure $figures die_um  "[ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
figure $figures core_um "[ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[info exists count($master)]} {
        incr count($master)
    } else {
        set count($master) 1
    }
}
# the tree: its buffers, and the most pins that one of them drives
set buffers 0
set fanout 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "slice_buf_x2"} {
        continue
    }
    set net [[$inst findITerm X] getNet]
    if {$net eq "NULL" || [$net getSigType] ne "CLOCK"} {
        continue
    }
    incr buffers
    set fanout [expr {max($fanout, [llength [$net getITerms]] - 1)}]
}
figure $figures clock_buffers $buffers
figure $figures clock_fanout $fanout
foreach master [lsort [array names count]] {
    figure $figures cells_$master $count($master)
}
close $figures

# OpenSTA's own clock reports, one file a corner, read by the block report
foreach corner {tt ss} {
    sta::redirect_file_begin $out/clock_$corner.rpt
    report_clock_latency -scenes $corner -digits 3
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    sta::redirect_file_end
}
