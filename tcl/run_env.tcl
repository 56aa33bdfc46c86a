# SIGNOFF ENVIRONMENT
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set"
    }
    return $::env($name)
}

proc supply {} {
    set vdd [setting SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "bad SIGNOFF_VDD \"$vdd\""
    }
    return $vdd
}
