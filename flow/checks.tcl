# Counts of check_setup

# Count one category of check_setup from its own list, which holds the message and then each pin
proc setup_check_count {category} {
    set checks [dict create \
        unclocked {{0 0 0 1 0 0 0} {unclocked register/latch pin}} \
        unconstrained {{0 0 0 0 1 0 0} {unconstrained endpoint}} \
        loops {{0 0 0 0 0 1 0} {combinational loop}}]
    lassign [dict get $checks $category] flags kind
    set errors [sta::check_timing_cmd {*}$flags]
    if {[llength $errors] == 0} {
        return 0
    }
    if {[llength $errors] != 1} {
        error "check_setup gave [llength $errors] messages for $category"
    }
    set items [lindex $errors 0]
    set message [lindex $items 0]
    set pattern "^Warning: There (?:is|are) (\[0-9\]+) ${kind}s?(?: in the design)?\\.\$"
    if {![regexp $pattern $message -> count]} {
        error "check_setup $category message can't be read: $message"
    }

    # Loops list several pins each, so only pin lists must match their count
    if {$category ne "loops" && $count != [llength $items] - 1} {
        error "check_setup $category reports $count but lists [expr {[llength $items] - 1}]"
    }
    return $count
}
