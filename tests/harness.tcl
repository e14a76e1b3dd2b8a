# Test harness

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {lib/targets.tcl lib/corners.tcl lib/spice.tcl lib/gmid.tcl divider.tcl preamp.tcl comparator.tcl note.tcl views/xschem.tcl
        check/trip_code.tcl check/gm.tcl} {
    source [file join $root tool $file]
}

set passed 0
set failed 0
set misses {}

# Name a case that is known to fail, so that it is counted as a miss and does not fail CI
proc known_miss {name reason} {
    global known
    set known($name) $reason
}

# Run a script and compare its result with the expected one
proc expect {name script expected} {
    global passed failed misses known
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "PASS $name"
    } elseif {[info exists known($name)]} {
        lappend misses $name
        puts "MISS $name ($known($name))"
        puts "     expected: $expected"
        puts "     got:      $result"
    } else {
        incr failed
        puts "FAIL $name"
        puts "     expected: $expected"
        puts "     got:      $result"
    }
}

# Print the known misses and the count line that make test adds up
proc finish {} {
    global passed failed misses
    foreach name $misses {
        puts "known miss: $name"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
