#=======================================================================
# trim_throws.tcl  Part whose first reading raises
#=======================================================================
proc reading {z s power} {
    error "bench offline"
}
