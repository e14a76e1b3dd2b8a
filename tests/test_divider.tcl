# Divider sizing tests

source [file join [file dirname [info script]] harness.tcl]
set target [targets::read [file join $root targets brownout.tcl]]
set counts [divider::counts $target]

puts "divider: unit counts against the hand calculation"
expect "counts" {
    list [dict get $counts top] [dict get $counts fixed] [dict get $counts hyst] [dict get $counts trim]
} {96 100 5 {1 2 4 8 16}}
expect "bottom units at codes 0, 16, 31" {
    list [divider::bottom_units $counts 0] [divider::bottom_units $counts 16] [divider::bottom_units $counts 31]
} {136 120 105}

# Hand figures: 0.6 * 232 / 136, 0.6 * 216 / 120, 0.6 * 201 / 105
expect "trips by counts" {
    lmap code {0 16 31} {format %.5f [divider::trip_by_counts $target $counts $code]}
} {1.02353 1.08000 1.14857}

# Largest nominal step is 30 to 31: 1.148571 - 0.6 * 202 / 106
expect "worst step with no mismatch" {
    lassign [divider::worst_step $target $counts 0.0] step code
    format "%.3f %d" [expr {$step * 1e3}] $code
} "5.175 30"
expect "mismatch widens the step" {
    lassign [divider::worst_step $target $counts 0.02] step code
    expr {$step > 0.005175}
} 1

puts "divider: the sizes file reads back as a dict"
set path [file join $root build brownout sizes.tcl]
expect "sizes file" {
    source $path
    list [dict get $sizes kit] [llength [dict get $sizes divider trim_units]] [dict get $sizes divider top_units]
} {ihp-sg13g2 5 96}

# Prediction against the hand figure at code 16, tt_85, within 1 mV
puts "divider: prediction of the size run against the hand calculation"
source [file join $root build brownout prediction.tcl]
expect "code 16 at tt_85 near 1.0800 V" {
    expr {abs([dict get $prediction tt_85 code 16 fall] - 1.0800) < 0.001}
} 1
expect "code 0 at tt_85 near 1.0235 V" {
    expr {abs([dict get $prediction tt_85 code 0 fall] - 1.02353) < 0.001}
} 1
expect "step at code 16 near 4.0 mV" {
    expr {abs([dict get $prediction tt_85 code 16 step] - 0.004) < 0.0002}
} 1
expect "rising trip 20 mV above at code 16" {
    set hysteresis [expr {[dict get $prediction tt_85 code 16 rise] - [dict get $prediction tt_85 code 16 fall]}]
    expr {$hysteresis > 0.019 && $hysteresis < 0.023}
} 1

# Current at tt_85 by hand: 1.2 V over 216 units of the measured unit
expect "current at tt_85 by unit count" {
    set unit [dict get $prediction tt_85 unit]
    expr {abs([dict get $prediction tt_85 current] - 1.2 / (216 * $unit)) / (1.2 / (216 * $unit)) < 0.01}
} 1

puts "corners: the tool's corners are the specification's"
expect "corner names and models" {
    set limits [open [file join $root signoff brownout.limits.toml] r]
    set text [read $limits]
    close $limits
    set found {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regexp {name = "([a-z_0-9]+)"} $block -> name
        regexp {process = "([a-z]+)"} $block -> process
        regexp {temp = ([0-9]+)} $block -> temp
        set passive typ
        regexp {res = "([a-z]+)"} $block -> passive
        set corner [corners::get $name]
        lappend found [expr {[dict get $corner process] eq $process && [dict get $corner temp] == $temp
            && [dict get $corner passive] eq $passive}]
    }
    list [llength $found] [lsort -unique $found]
} {10 1}

finish
