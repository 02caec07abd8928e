# Kit set-up, then this folder's own cells
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/nand2_comparator
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cim_column
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/double_tail
