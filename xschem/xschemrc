# tsense symbol and xschem's own devices, nothing from ~/.xschem
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
