# kit symbols and models, then the cell symbols of this folder
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's rc makes xschem listen on TCP port 2022 for a waveform viewer. It is switched off so that
# netlists made in parallel do not compete for the port.
set bespice_listen_port {}
