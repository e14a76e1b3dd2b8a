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

# Simulated ratios at every corner, code and edge, with the given errors in steps
proc simulated {{errors {}}} {
    set simulated [dict create]
    dict for {corner data} [prediction] {
        dict for {code figures} [dict get $data code] {
            foreach edge {fall rise} {
                dict set simulated $corner $code $edge [ratio [dict get $figures $edge] 0]
            }
        }
    }
    foreach {corner code edge steps} $errors {
        set trip [dict get [prediction] $corner code $code $edge]
        dict set simulated $corner $code $edge [ratio $trip $steps]
    }
    return $simulated
}

proc worst {errors} {
    set verdict [trip_code::judge [prediction] [simulated $errors] 0.6]
    lassign [dict get $verdict worst_at] corner code edge error
    return [format "%s %d %s %.3f %d" $corner $code $edge $error [dict get $verdict failed]]
}

puts "trip_code: the one-step limit"
expect "0.999 step passes" {worst {tt_85 1 fall 0.999}} "tt_85 1 fall 0.999 0"
expect "1.001 step fails" {worst {tt_85 1 fall 1.001}} "tt_85 1 fall 1.001 1"
expect "-1.001 step fails" {worst {ss_0 0 fall -1.001}} "ss_0 0 fall -1.001 1"
expect "1.001 step on the rising trip fails" {worst {ss_0 1 rise 1.001}} "ss_0 1 rise 1.001 1"

puts "trip_code: the worst of unequal errors, in both orders"
expect "larger second" {worst {tt_85 0 fall 0.3 ss_0 1 rise -0.8}} "ss_0 1 rise -0.800 0"
expect "larger first" {worst {tt_85 0 rise -0.8 ss_0 1 fall 0.3}} "tt_85 0 rise -0.800 0"

puts "trip_code: missing and garbled inputs fail"
expect "missing code" {
    set simulated [simulated]
    dict unset simulated ss_0 1
    trip_code::judge [prediction] $simulated 0.6
} "error: no simulated fall trip for corner ss_0, code 1"
expect "missing rising trip" {
    set simulated [simulated]
    dict unset simulated tt_85 0 rise
    trip_code::judge [prediction] $simulated 0.6
} "error: no simulated rise trip for corner tt_85, code 0"
expect "missing corner" {
    set simulated [simulated]
    dict unset simulated ss_0
    trip_code::judge [prediction] $simulated 0.6
} "error: no simulated trips for corner ss_0"
expect "garbled ratio" {
    set simulated [simulated]
    dict set simulated ss_0 1 fall abc
    trip_code::judge [prediction] $simulated 0.6
} "error: tap ratio 'abc' *"
expect "ratio above one" {
    set simulated [simulated]
    dict set simulated tt_85 0 rise 1.5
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
