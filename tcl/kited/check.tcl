#=======================================================================
# check.tcl  Input checks shared by kited procedures
#=======================================================================

namespace eval kited::check {}

#-----------------------------------------------------------------------
# Scalars
#-----------------------------------------------------------------------

# Hex and octal forms are refused, because a reading written that way
# is more likely a garbled record than a number.
proc kited::check::number {where name value} {
    set text [string trim $value]
    if {$text eq ""} {
        error "$where: $name is empty"
    }
    if {![string is double -strict $text] || [regexp {^[+-]?0[xXoObB]} $text]} {
        error "$where: $name is not a number: \"$value\""
    }
    if {[catch {expr {double($text)}} number]} {
        error "$where: $name is not a finite number: \"$value\""
    }
    if {abs($number) > 1.7976931348623157e308} {
        error "$where: $name is not a finite number: \"$value\""
    }
    return $number
}

proc kited::check::positive {where name value} {
    set number [number $where $name $value]
    if {$number <= 0.0} {
        error "$where: $name must be positive, got $value"
    }
    return $number
}

#-----------------------------------------------------------------------
# Lists
#-----------------------------------------------------------------------

proc kited::check::numbers {where name values {min_count 1}} {
    if {[catch {llength $values} count]} {
        error "$where: $name is not a well-formed list"
    }
    if {$count == 0} {
        error "$where: $name is empty"
    }
    if {$count < $min_count} {
        error "$where: $name has $count points, at least $min_count needed"
    }
    set result {}
    set index 0
    foreach value $values {
        if {[catch {number $where "$name element $index" $value} number]} {
            error $number
        }
        lappend result $number
        incr index
    }
    return $result
}

proc kited::check::same_length {where name_a list_a name_b list_b} {
    set count_a [llength $list_a]
    set count_b [llength $list_b]
    if {$count_a != $count_b} {
        error "$where: $name_a has $count_a points but $name_b has $count_b"
    }
}

proc kited::check::increasing {where name values} {
    set previous {}
    set index 0
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "$where: $name not strictly increasing at element $index\
                ($previous then $value)"
        }
        set previous $value
        incr index
    }
}
