source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../build/xschem]
set netlist_dir [file normalize [file dirname [info script]]/../build/xschem]
set top_is_subckt 1
set undo_type memory
