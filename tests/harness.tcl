# Test harness

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {lib/targets.tcl lib/corners.tcl lib/spice.tcl divider.tcl note.tcl views/xschem.tcl check/trip_code.tcl} {
    source [file join $root tool $file]
}

set passed 0
set failed 0
set misses {}

# Run a script and compare its result with the expected one
proc expect {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name"
        puts "     expected: $expected"
        puts "     got:      $result"
    }
}

# Print the count line that make test adds up
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
