# Trip-per-code check tests

source [file join [file dirname [info script]] harness.tcl]

# Build a two-corner prediction with a 4 mV step at every code
proc prediction {} {
    set prediction [dict create]
    foreach corner {tt_85 ss_0} {
        foreach code {0 1} trip {1.076 1.080} {
            dict set prediction $corner code $code [dict create fall $trip rise [expr {$trip + 0.02}] step 0.004]
        }
    }
    return $prediction
}

# Tap ratio that implies a trip some steps off the prediction
proc ratio {trip steps} {
    return [expr {0.6 / ($trip + $steps * 0.004)}]
}

proc simulated {errors} {
    set simulated [dict create]
    foreach {corner code steps} $errors {
        dict set simulated $corner $code [ratio [expr {$code ? 1.080 : 1.076}] $steps]
    }
    return $simulated
}

proc worst {errors} {
    set verdict [trip_code::judge [prediction] [simulated $errors] 0.6]
    lassign [dict get $verdict worst_at] corner code error
    return [format "%s %d %.3f %d" $corner $code $error [dict get $verdict failed]]
}

puts "trip_code: the one-step limit"
expect "0.999 step passes" {worst {tt_85 0 0 tt_85 1 0.999 ss_0 0 0 ss_0 1 0}} "tt_85 1 0.999 0"
expect "1.001 step fails" {worst {tt_85 0 0 tt_85 1 1.001 ss_0 0 0 ss_0 1 0}} "tt_85 1 1.001 1"
expect "-1.001 step fails" {worst {tt_85 0 0 tt_85 1 0 ss_0 0 -1.001 ss_0 1 0}} "ss_0 0 -1.001 1"

puts "trip_code: the worst of unequal errors, in both orders"
expect "larger second" {worst {tt_85 0 0.3 tt_85 1 0 ss_0 0 0 ss_0 1 -0.8}} "ss_0 1 -0.800 0"
expect "larger first" {worst {tt_85 0 -0.8 tt_85 1 0 ss_0 0 0 ss_0 1 0.3}} "tt_85 0 -0.800 0"

puts "trip_code: missing and garbled inputs fail"
expect "missing code" {
    trip_code::judge [prediction] [simulated {tt_85 0 0 tt_85 1 0 ss_0 0 0}] 0.6
} "error: no simulated trip for corner ss_0, code 1"
expect "missing corner" {
    trip_code::judge [prediction] [simulated {tt_85 0 0 tt_85 1 0}] 0.6
} "error: no simulated trips for corner ss_0"
expect "garbled ratio" {
    set simulated [simulated {tt_85 0 0 tt_85 1 0 ss_0 0 0 ss_0 1 0}]
    dict set simulated ss_0 1 abc
    trip_code::judge [prediction] $simulated 0.6
} "error: tap ratio 'abc' *"
expect "ratio above one" {
    set simulated [simulated {tt_85 0 0 tt_85 1 0 ss_0 0 0 ss_0 1 0}]
    dict set simulated tt_85 0 1.5
    trip_code::judge [prediction] $simulated 0.6
} "error: tap ratio '1.5' *"
expect "empty prediction" {trip_code::judge {} {} 0.6} "error: the prediction holds no code"

puts "spice: ngspice output is read strictly"
expect "value read" {dict get [spice::parse deck.sp "ratio_0 = 5.5e-01\n" {ratio_*}] ratio_0} 5.5e-01
expect "missing value" {spice::parse deck.sp "ratio_0 = 0.5\n" {ratio_0 ratio_1}} "error: deck.sp: ngspice printed no value for 'ratio_1'"
expect "nan value" {spice::parse deck.sp "ratio_0 = nan\n" {ratio_0}} "error: deck.sp: 'ratio_0' is not a finite number: nan"
expect "garbled value" {spice::parse deck.sp "ratio_0 = 0.5x\n" {ratio_0}} "error: deck.sp: 'ratio_0' is not a finite number: 0.5x"
expect "error line" {spice::parse deck.sp "Error: unknown subckt: xdivider\nratio_0 = 0.5\n" {ratio_0}} "error: deck.sp: ngspice reported: Error: unknown subckt*"

puts "spice: a deck that ngspice refuses fails with its path"
set rundir [exec mktemp -d]
expect "broken deck" {
    set folder [file join $rundir broken]
    spice::prepare $folder "* broken deck\nR1 a 0 nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end"
    spice::run [list $folder] {ratio_0}
} "error: $rundir/broken/deck.sp: *"

puts "trip_code: a missing or wrong netlist fails"
source [file join $root build brownout sizes.tcl]
expect "no netlist" {
    trip_code::run [targets::read [file join $root targets brownout.tcl]] $sizes {} [file join $rundir none.spice] $rundir
} "error: extracted netlist * not found*"
expect "netlist of another cell" {
    set path [file join $rundir other.spice]
    set channel [open $path w]
    puts $channel ".subckt other a b\nR1 a b 1k\n.ends"
    close $channel
    trip_code::run [targets::read [file join $root targets brownout.tcl]] $sizes {} $path $rundir
} "error: * holds no subcircuit brownout_divider"
file delete -force $rundir

finish
