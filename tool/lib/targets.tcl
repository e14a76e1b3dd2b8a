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

    # Defaults of the optional keys: name, rule and the scale and unit it is printed in.
    # A rule may use given keys and the defaults above it.
    variable defaults
    set defaults(brownout) {
        vref            {0.6}                           {1.0 V}
        vref_tolerance  {0.025}                         {0.01 %}
        clock           {1.0e6}                         {1.0e6 MHz}
        offset          {1.5e-3}                        {1.0e-3 mV}
        trip_error      {1.5 * $trim_step}              {1.0e-3 mV}
        rail_low        {$trip - $trip_error}           {1.0 V}
        divider_current {$max_current * 2.0 / 12.0}     {1.0e-6 uA}
        preamp_current  {$max_current * 5.0 / 12.0}     {1.0e-6 uA}
    }
}

# Stop the tool with a message that names the key
proc targets::fail {path key message} {
    return -code error -errorcode {TARGETS} "$path: key '$key': $message"
}

# Read a target file into a dict, checking every key and filling in the defaults.
# The keys that were derived go to the variable named by derived_name, if one is given.
proc targets::read {path {derived_name ""}} {
    variable keys
    variable defaults
    variable kits
    if {$derived_name ne ""} {
        upvar 1 $derived_name derived
    }
    set derived [dict create]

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

    # Check every given number against its physical range
    set optional {}
    foreach {key rule unit} $defaults($block) {
        lappend optional $key
    }
    set known [list kit block]
    foreach {key low high} $keys($block) {
        lappend known $key
        if {![dict exists $target $key]} {
            if {$key ni $optional} {
                fail $path $key "missing"
            }
            continue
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

    # Derive the missing optional keys in the order of their rules
    foreach {key rule unit} $defaults($block) {
        if {[dict exists $target $key]} continue
        set value [evaluate $target $rule]
        dict set derived $key [dict create value $value rule [rule_text $rule] \
            sources [sources $derived $rule] scale [lindex $unit 0] unit [lindex $unit 1]]
        dict set target $key $value
    }

    # Check every derived number against its physical range
    foreach {key low high} $keys($block) {
        if {![dict exists $derived $key]} continue
        set value [dict get $derived $key value]
        if {$value < $low || $value > $high} {
            fail $path $key "[format %.6g $value][origin $derived $key] is outside its physical range $low to $high"
        }
    }

    check_$block $path $target $derived
    return $target
}

# Value of a rule with the keys of a target as variables
proc targets::evaluate {target rule} {
    dict with target {}
    return [expr $rule]
}

# Rule as the README and the notes print it
proc targets::rule_text {rule} {
    return [string map {$ ""} $rule]
}

# Given keys that a rule rests on, followed through the derived keys it uses
proc targets::sources {derived rule} {
    set list {}
    foreach name [regexp -all -inline {\$[a-z_]+} $rule] {
        set name [string range $name 1 end]
        if {[dict exists $derived $name]} {
            set names [dict get $derived $name sources]
        } else {
            set names [list $name]
        }
        foreach source $names {
            if {$source ni $list} {
                lappend list $source
            }
        }
    }
    return $list
}

# Words that tell how a derived key came about, empty for a given key
proc targets::origin {derived key} {
    if {![dict exists $derived $key]} {
        return ""
    }
    set sources [dict get $derived $key sources]
    if {![llength $sources]} {
        return " (not given, so it defaults to [format %.6g [dict get $derived $key value]])"
    }
    return " (not given, so it is derived as [dict get $derived $key rule] from [join $sources { and }])"
}

# Check the relations between the monitor's keys
proc targets::check_brownout {path target derived} {
    dict with target {}

    if {$trip >= $rail} {
        fail $path trip "trip $trip V must lie below the rail $rail V"
    }
    if {$vref >= $trip} {
        fail $path vref "reference $vref V[origin $derived vref] must lie below the trip $trip V"
    }
    if {$trip + $hysteresis >= $rail} {
        fail $path hysteresis "trip plus hysteresis must lie below the rail $rail V"
    }
    set bits [expr {log($trim_codes) / log(2)}]
    if {$trim_codes != int($trim_codes) || abs($bits - round($bits)) > 1e-9} {
        fail $path trim_codes "$trim_codes is not a power of two"
    }
    if {$trim_step * $trim_codes >= $trip - $vref} {
        fail $path trim_step "the trim range [expr {$trim_step * $trim_codes}] V must be smaller than trip minus reference[origin $derived vref]"
    }
    if {$trip_error < $trim_step} {
        fail $path trip_error "$trip_error V is smaller than one trim step, which a binary search cannot reach"
    }
    if {$divider_current >= $max_current} {
        fail $path divider_current "$divider_current A[origin $derived divider_current] must be smaller than max_current $max_current A"
    }
    if {$rail_low >= $trip} {
        fail $path rail_low "lowest rail $rail_low V must lie below the trip $trip V"
    }
    if {$rail_low <= $vref} {
        fail $path rail_low "lowest rail $rail_low V[origin $derived rail_low] must lie above the reference $vref V[origin $derived vref]"
    }
    if {$divider_current + $preamp_current >= $max_current} {
        fail $path preamp_current "divider_current[origin $derived divider_current] plus preamp_current[origin $derived preamp_current] must be smaller than max_current $max_current A"
    }
}
