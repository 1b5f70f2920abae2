#=======================================================================
# trim_four_arguments.tcl  Reading procedure with four arguments
#=======================================================================
proc reading {z s power mode} {
    return 0.15
}
