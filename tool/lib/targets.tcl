# Target file reader

namespace eval targets {
    variable kits {ihp-sg13g2}

    # Keys of each block: name, lowest and highest physical value
    variable keys
    set keys(brownout) {
        rail            0.5     5.0
        rail_low        0.5     5.0
        trip            0.1     5.0
        hysteresis      1e-4    0.5
        vref            0.05    5.0
        vref_tolerance  0.0     0.2
        clock           1e3     1e9
        trim_codes      2       1024
        trim_step       1e-5    0.1
        trip_error      1e-5    0.1
        max_current     1e-9    1e-2
        divider_current 1e-9    1e-2
        preamp_current  1e-9    1e-2
        offset          1e-5    0.1
        max_area        1e-12   1e-4
    }
}

# Stop the tool with a message that names the key
proc targets::fail {path key message} {
    return -code error -errorcode {TARGETS} "$path: key '$key': $message"
}

# Read a target file into a dict, checking every key
proc targets::read {path} {
    variable keys
    variable kits

    if {![file readable $path]} {
        return -code error -errorcode {TARGETS} "$path: target file not found or not readable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Drop comment lines, then read the rest as one dict
    set body {}
    foreach line [split $text "\n"] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line "\n"
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        return -code error -errorcode {TARGETS} "$path: not a Tcl dict of key and value pairs"
    }
    set target [dict create]
    foreach {key value} $body {
        if {[dict exists $target $key]} {
            fail $path $key "given twice"
        }
        dict set target $key $value
    }

    # Check the kit and the block
    foreach key {kit block} {
        if {![dict exists $target $key]} {
            fail $path $key "missing"
        }
    }
    set kit [dict get $target kit]
    if {$kit ni $kits} {
        fail $path kit "'$kit' is not a kit this tool sizes for (known: [join $kits {, }])"
    }
    set block [dict get $target block]
    if {![info exists keys($block)]} {
        fail $path block "'$block' is not a block this tool sizes (known: [join [lsort [array names keys]] {, }])"
    }

    # Check every number against its physical range
    set known [list kit block]
    foreach {key low high} $keys($block) {
        lappend known $key
        if {![dict exists $target $key]} {
            fail $path $key "missing"
        }
        set value [dict get $target $key]
        if {![string is double -strict $value]} {
            fail $path $key "'$value' is not a number"
        }
        if {$value < $low || $value > $high} {
            fail $path $key "$value is outside its physical range $low to $high"
        }
    }
    foreach key [dict keys $target] {
        if {$key ni $known} {
            fail $path $key "not a key of block $block"
        }
    }

    check_$block $path $target
    return $target
}

# Check the relations between the monitor's keys
proc targets::check_brownout {path target} {
    dict with target {}

    if {$trip >= $rail} {
        fail $path trip "trip $trip V must lie below the rail $rail V"
    }
    if {$vref >= $trip} {
        fail $path vref "reference $vref V must lie below the trip $trip V"
    }
    if {$trip + $hysteresis >= $rail} {
        fail $path hysteresis "trip plus hysteresis must lie below the rail $rail V"
    }
    set bits [expr {log($trim_codes) / log(2)}]
    if {$trim_codes != int($trim_codes) || abs($bits - round($bits)) > 1e-9} {
        fail $path trim_codes "$trim_codes is not a power of two"
    }
    if {$trim_step * $trim_codes >= $trip - $vref} {
        fail $path trim_step "the trim range [expr {$trim_step * $trim_codes}] V must be smaller than trip minus reference"
    }
    if {$trip_error < $trim_step} {
        fail $path trip_error "$trip_error V is smaller than one trim step, which a binary search cannot reach"
    }
    if {$divider_current >= $max_current} {
        fail $path divider_current "$divider_current A must be smaller than max_current $max_current A"
    }
    if {$rail_low >= $trip} {
        fail $path rail_low "lowest rail $rail_low V must lie below the trip $trip V"
    }
    if {$rail_low <= $vref} {
        fail $path rail_low "lowest rail $rail_low V must lie above the reference $vref V"
    }
    if {$divider_current + $preamp_current >= $max_current} {
        fail $path preamp_current "divider_current plus preamp_current must be smaller than max_current $max_current A"
    }
}
