#=======================================================================
# trim_no_reading.tcl  Callback file without a reading procedure
#=======================================================================
proc measure {z s power} {
    return 0.15
}
