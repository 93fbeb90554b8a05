# xschem set-up for Mikstak: the kit's, plus this folder for the leaf cells' symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
