# ----------------------------------------------------------------------
# xschemrc  ribtune xschem setup on the IHP SG13G2 PDK
# ----------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {PDK_ROOT is not set, the IHP SG13G2 xschem setup cannot be sourced}
  exit 1
}

# the kit's xschemrc reads PWD, which a bare shell may not set
if {![info exists env(PWD)] || $env(PWD) eq {}} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells after the PDK libraries
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
