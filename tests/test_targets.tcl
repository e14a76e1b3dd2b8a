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

finish
