# one corner per session, with the Liberty of that corner alone
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design babad_ctrl
read_spef $::env(STA_SPEF)

# constraints with their derates, port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

set corner $::env(STA_CORNER)
set reports $::env(STA_REPORTS)
report_checks -path_delay max -digits 4 -fields {slew cap input_pins} > $reports/setup_$corner.rpt
report_checks -path_delay min -digits 4 -fields {slew cap input_pins} > $reports/hold_$corner.rpt
check_setup -verbose > $reports/check_$corner.rpt
