# Codara xschem setup

# kit setup
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
} else {
  source /opt/pdk/sky130A/libs.tech/xschem/xschemrc
}

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist the top cell as a subcircuit
set top_is_subckt 1
