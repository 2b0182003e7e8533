# Inclay symbols for CACE
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Find the project's symbols, which the schematics name from the repository root
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/..
