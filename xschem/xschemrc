# Kit set-up first, then our own cells
set warpi_cells [file normalize [file dirname [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$warpi_cells
set netlist_dir [file normalize $warpi_cells/../build/xschem]
