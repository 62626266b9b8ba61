# ============================================================================
# model_bank.tcl            OpenSTA timing model of the register bank
# ============================================================================
# Run by char/bank_model.py as sta -no_init -no_splash -exit
# bank/model_bank.tcl, with every setting in the environment:
#   BANK_LIBERTY   slice Liberty of one corner
#   BANK_NETLIST   structural netlist of the bank (bank/tile_bank.py --netlist)
#   BANK_TOP       its module
#   BANK_LOADS     Tcl file of the top-level wire loads, one set_load a net
#   BANK_CLK_SLEW  input transition on CLK (ns)
#   BANK_D_SLEW    input transition on every D pin (ns)
#   BANK_MODEL     timing model to write

# ---------------------------------------------------------------- settings
set settings {BANK_LIBERTY BANK_NETLIST BANK_TOP BANK_LOADS BANK_CLK_SLEW BANK_D_SLEW BANK_MODEL}
foreach name $settings {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model_bank: $name is not set"
        exit 2
    }
}
foreach name {BANK_LIBERTY BANK_NETLIST BANK_LOADS} {
    if {![file readable $::env($name)]} {
        puts stderr "model_bank: cannot read $name $::env($name)"
        exit 1
    }
}

# ---------------------------------------------------------------- design
read_liberty $::env(BANK_LIBERTY)
read_verilog $::env(BANK_NETLIST)
if {![link_design $::env(BANK_TOP)]} {
    puts stderr "model_bank: $::env(BANK_TOP) does not link against $::env(BANK_LIBERTY)"
    exit 1
}
# OpenSTA links a cell that no Liberty holds as a black box, which would drop
# its arcs from the model without a word.
foreach instance [get_cells *] {
    set master [get_property $instance ref_name]
    if {[llength [get_lib_cells -quiet */$master]] == 0} {
        puts stderr "model_bank: [get_full_name $instance] is a $master, which $::env(BANK_LIBERTY) lacks"
        exit 1
    }
}
source $::env(BANK_LOADS)

# ---------------------------------------------------------------- clock
# The period only has to hold every path; the model's arcs do not depend on it.
create_clock -name clk -period 100.0 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition $::env(BANK_CLK_SLEW) [get_ports CLK]
set_input_transition $::env(BANK_D_SLEW) [get_ports {D[*]}]

# ---------------------------------------------------------------- model
file mkdir [file dirname $::env(BANK_MODEL)]
write_timing_model -library_name $::env(BANK_TOP)_model -cell_name $::env(BANK_TOP) \
    $::env(BANK_MODEL)
if {![file exists $::env(BANK_MODEL)]} {
    puts stderr "model_bank: no model written to $::env(BANK_MODEL)"
    exit 1
}
