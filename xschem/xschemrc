# eistapcells: the kit's xschemrc, then this folder (gmcell.sym and the testbenches).
# Needs PDK_ROOT, and PDK=ihp-sg13g2 for the kit's own additions.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
