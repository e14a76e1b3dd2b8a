# Target reader tests

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases]

puts "targets: the shipped monitor targets"
expect "shipped file reads" {
    dict get [targets::read [file join $root targets brownout.tcl]] trip
} 1.08

puts "targets: broken files name their key"
foreach {case expected} {
    targets_missing_trip.tcl          "error: *key 'trip': missing"
    targets_hysteresis_word.tcl       "error: *key 'hysteresis': 'twenty_mV' is not a number"
    targets_trip_above_rail.tcl       "error: *key 'trip': trip 1.2001 V must lie below the rail*"
    targets_negative_step.tcl         "error: *key 'trim_step': -0.004 is outside its physical range*"
    targets_nokit.tcl                 "error: *key 'kit': 'nokit' is not a kit*"
    targets_codes_not_power.tcl       "error: *key 'trim_codes': 33 is not a power of two"
    targets_tolerance_past_range.tcl  "error: *key 'vref_tolerance': 0.2001 is outside its physical range*"
    targets_unknown_key.tcl           "error: *key 'clock_duty': not a key of block brownout"
    targets_garbled.tcl               "error: *not a Tcl dict*"
    targets_rail_low_above_trip.tcl   "error: *key 'rail_low': lowest rail 1.0801 V must lie below the trip*"
    targets_preamp_over_budget.tcl    "error: *key 'preamp_current': divider_current plus preamp_current must be smaller*"
    targets_offset_negative.tcl       "error: *key 'offset': -1.5e-3 is outside its physical range*"
} {
    expect $case {targets::read [file join $cases $case]} $expected
}
expect "missing file" {targets::read [file join $cases no_such_file.tcl]} "error: *not found*"

puts "targets: defaults of a file with only the specification's keys"
expect "derived keys and their values" {
    set target [targets::read [file join $cases targets_spec_only.tcl] derived]
    lmap key [dict keys $derived] {list $key [format %.6g [dict get $target $key]]}
} {{vref 0.6} {vref_tolerance 0.025} {clock 1e+06} {offset 0.0015} {trip_error 0.006} {rail_low 1.074} {divider_current 2e-06} {preamp_current 5e-06}}
expect "rail_low derived from trip and trim_step" {
    dict get $derived rail_low sources
} {trip trim_step}
expect "shipped file derives nothing and keeps its rail_low" {
    set target [targets::read [file join $root targets brownout.tcl] derived]
    list [dict size $derived] [dict get $target rail_low]
} {0 1.07}
expect "given rail_low wins over its default" {
    set target [targets::read [file join $cases targets_spec_rail_low.tcl] derived]
    list [dict exists $derived rail_low] [dict get $target rail_low]
} {0 1.05}
expect "committed notes hold no derived section" {
    set count 0
    foreach name {divider.md comparator.md} {
        set channel [open [file join $root doc brownout $name] r]
        incr count [regexp -all {## Derived targets} [read $channel]]
        close $channel
    }
    set count
} 0

puts "targets: short files that name their key"
foreach {case expected} {
    targets_spec_missing_trip.tcl             "error: *key 'trip': missing"
    targets_spec_step_word.tcl                "error: *key 'trim_step': '4mV' is not a number"
    targets_spec_rail_low_word.tcl            "error: *key 'rail_low': '1.07V' is not a number"
    targets_spec_twice.tcl                    "error: *key 'trip': given twice"
    targets_spec_rail_low_derived_under.tcl   "error: *key 'rail_low': 0.4999 (not given, so it is derived as trip - trip_error from trip and trim_step) is outside its physical range 0.5 to 5.0"
    targets_spec_rail_low_derived_inside.tcl  reads
    targets_spec_rail_low_at_vref.tcl         "error: *key 'rail_low': lowest rail 0.6 V must lie above the reference 0.6 V (not given, so it defaults to 0.6)"
    targets_spec_rail_low_over_vref.tcl       reads
    targets_spec_divider_crowds.tcl           "error: *key 'preamp_current': divider_current plus preamp_current (not given, so it is derived as max_current * 5.0 / 12.0 from max_current) must be smaller*"
    targets_spec_divider_fits.tcl             reads
} {
    expect $case {
        targets::read [file join $cases $case]
        list reads
    } $expected
}

# Run the tool in a copy and look for anything written under build/
puts "targets: a refused file writes nothing"
set copy [file join [exec mktemp -d] project]
file mkdir $copy
file copy [file join $root tool] [file join $copy tool]
expect "nokit stops the tool before build/" {
    set code [catch {exec tclsh [file join $copy tool sizer.tcl] size [file join $cases targets_nokit.tcl] 2>@1} output]
    list $code [file exists [file join $copy build]] [string match "*key 'kit'*" $output]
} {1 0 1}
file delete -force [file dirname $copy]

# Size in a copy, because the size command writes build/brownout/ of the project it runs in
puts "targets: sizing the monitor from the specification's keys in a copy of the project"
set scratch [exec mktemp -d]
set copy [file join $scratch project]
file mkdir [file join $copy build]
file copy [file join $root tool] [file join $copy tool]
file link -symbolic [file join $copy build tables] [file join $root build tables]
set spec_only [file join $cases targets_spec_only.tcl]
expect "specification's keys size the monitor" {
    catch {exec tclsh [file join $copy tool sizer.tcl] size $spec_only --out [file join $copy build generated] \
        >@ stdout 2>@ stderr}
} 0

# Take each corner's falling trip at the default code from the tool's own prediction
expect "default-code trip within one trim step of the trip at every corner" {
    source [file join $copy build brownout sizes.tcl]
    source [file join $copy build brownout prediction.tcl]
    set target [targets::read $spec_only]
    set code [dict get $sizes divider default_code]
    set outside {}
    dict for {corner data} $prediction {
        set fall [dict get $data code $code fall]
        if {abs($fall - [dict get $target trip]) > [dict get $target trim_step]} {
            lappend outside $corner $fall
        }
    }
    list $code [dict size $prediction] $outside
} {16 10 {}}
expect "notes name every derived key with its value and rule" {
    set text ""
    foreach name {divider.md comparator.md} {
        set channel [open [file join $copy build generated doc brownout $name] r]
        append text [read $channel]
        close $channel
    }
    targets::read $spec_only derived
    set unnamed {}
    dict for {key figures} $derived {
        set shown [expr {[llength [dict get $figures sources]] ? "`[dict get $figures rule]`" : "fixed"}]
        set value [format %.4g [expr {[dict get $figures value] / [dict get $figures scale]}]]
        if {[string first "| `$key` | $value [dict get $figures unit] | $shown |" $text] < 0} {
            lappend unnamed $key
        }
    }
    set unnamed
} {}

# Size the preamplifier alone for the lowest-rail cases
proc preamp_case {case} {
    global cases scratch
    puts "targets: preamplifier of $case"
    return [preamp::size [targets::read [file join $cases $case]] [file join $scratch runs $case]]
}

# Compare the widths that each gm/ID target asked for
proc directions {reference other} {
    set list {}
    dict for {name width} [dict get $other requested] {
        set before [dict get $reference requested $name]
        lappend list $name [expr {$width > $before ? "up" : $width < $before ? "down" : "same"}]
    }
    return $list
}

puts "targets: the preamplifier at a given lowest rail"
expect "given rail_low is the preamplifier's sizing point" {
    set given [preamp_case targets_spec_rail_low.tcl]
    list [dict get $given rail_low] [dict keys [dict get $given prediction ss_0]]
} {1.05 {1.05 1.2}}

# Raise the sizing rail and the bias resistor passes more current at ss_0, so every
# width asked for at the same gm/ID grows
puts "targets: rail_low above and below its default"
expect "default sizing point at 1.074 V" {
    set default [preamp_case targets_spec_only.tcl]
    dict get $default rail_low
} 1.074
expect "rail_low above its default widens every device" {
    directions $default [preamp_case targets_spec_rail_low_above.tcl]
} {bias_n up bias_p up input up load up}
expect "rail_low below its default narrows every device" {
    directions $default [preamp_case targets_spec_rail_low_below.tcl]
} {bias_n down bias_p down input down load down}
file delete -force $scratch

finish
