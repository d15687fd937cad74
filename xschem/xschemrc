# -----------------------------------------------------------------------------
# xschemrc  project rc over the sky130A kit rc
# -----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
