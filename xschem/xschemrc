# ------------------------------------------------------------------
#  xschemrc   project setup over the sky130 kit
# ------------------------------------------------------------------

# kit location
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(PDK)] || $::env(PDK) eq {}} {
  set ::env(PDK) sky130A
}

# kit settings
# The kit file empties XSCHEM_LIBRARY_PATH, so the project folder is appended after it.
source $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
