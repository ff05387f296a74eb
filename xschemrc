# ----------------------------------------------------------------------------
# xschemrc   kit set-up plus the project's own symbols
# ----------------------------------------------------------------------------
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set project_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_root/schematic :$project_root/bench
set netlist_dir $project_root/build/netlist
