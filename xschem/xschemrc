# Library search path: the project's own symbols, then xschem's devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
set lvs_netlist 1
set spiceprefix 1
