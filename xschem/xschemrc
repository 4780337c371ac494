# ------------------------------------------------------------------
# xschemrc  project settings over the sky130A kit
# ------------------------------------------------------------------

# Kit settings
# The kit rc takes its variant from the environment, so PDK is pinned
# here to keep a stray PDK variable from selecting another variant.
set ::env(PDK) sky130A
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# The kit rc sets a bespice port, on which every netlist run would open a
# TCP listener, and parallel runs would ask for the same port. Netlisting
# needs no waveform viewer, so the port is cleared.
set bespice_listen_port {}

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Top level as a subcircuit
set top_is_subckt 1
