# ============================================================================
# sta_bank.tcl              OpenSTA timing of the register bank
# ============================================================================
# Run from the repository root as BANK_CORNER=tt sta -no_init -exit
# bank/sta_bank.tcl, or with openroad -no_init -exit.  BANK_LIBERTY,
# BANK_REPORT and BANK_LEF, when set, replace the committed library of the
# corner, build/bank/sta_CORNER.rpt and bank/regbank8_dfrff.lef.

# ---------------------------------------------------------------- corner
set libraries {tt lib/hvslice_typ_3p30V_25C.lib ss lib/hvslice_slow_3p00V_125C.lib}
set corner    [expr {[info exists ::env(BANK_CORNER)] ? $::env(BANK_CORNER) : "tt"}]
if {![dict exists $libraries $corner]} {
    puts stderr "sta_bank: corner $corner is neither tt nor ss"
    exit 2
}
set liberty [expr {[info exists ::env(BANK_LIBERTY)] ? $::env(BANK_LIBERTY) \
                                                    : [dict get $libraries $corner]}]
set report  [expr {[info exists ::env(BANK_REPORT)] ? $::env(BANK_REPORT) \
                                                   : "build/bank/sta_$corner.rpt"}]
if {![file readable $liberty]} {
    puts stderr "sta_bank: cannot read the Liberty $liberty"
    exit 1
}

# ---------------------------------------------------------------- design
# OpenROAD links only against LEF masters, so it reads the abstracts as well.
# The top has no layout either way, and its nets carry no parasitics.
if {[namespace exists ::ord]} {
    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef template/hvslice_site.lef
    read_lef [expr {[info exists ::env(BANK_LEF)] ? $::env(BANK_LEF) : "bank/regbank8_dfrff.lef"}]
}
read_liberty $liberty
if {[llength [get_lib_cells -quiet */regbank8_dfrff]] == 0} {
    puts stderr "sta_bank: $liberty holds no cell regbank8_dfrff"
    exit 1
}
read_verilog bank/sta_top.v
link_design sta_top

# ---------------------------------------------------------------- constraints
# Clock and port budgets of hk_regs (block/hk_regs.sdc)
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_propagated_clock [all_clocks]

set_input_delay  4.0 -clock clk [get_ports {D[*]}]
set_output_delay 4.0 -clock clk [get_ports {Q[*]}]
set_input_transition 0.463 [all_inputs]
set_load 0.0022 [all_outputs]

# ---------------------------------------------------------------- reports
set fields {slew cap input_pins}
file mkdir [file dirname $report]
sta::redirect_file_begin $report
puts "Bank timing at $corner from $liberty"
puts ""
report_checks -path_delay max -from [get_pins bank/CLK] -to [get_ports {Q[*]}] \
    -fields $fields -digits 4
report_checks -path_delay min -fields $fields -digits 4
sta::redirect_file_end

# A report without both paths is a failed run, though OpenSTA returns 0.
set handle [open $report]
set text [read $handle]
close $handle
if {![regexp {Path Type: max} $text] || ![regexp {Path Type: min} $text]} {
    puts stderr "sta_bank: $report lacks the clock-to-Q or the hold path"
    exit 1
}
