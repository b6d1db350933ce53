# bandgap xschemrc

# Start from the kit's own setup
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
