# Preamplifier sizing tests

source [file join [file dirname [info script]] harness.tcl]

# One operating point with a gain, an input capacitance and a supply current
proc point {gain cin supply {headroom 0.1}} {
    return [dict create stage_gain [expr {sqrt($gain)}] gain $gain cin $cin supply $supply \
        headroom $headroom tightest ML1P]
}

# Prediction of two corners at one rail
proc prediction {first second} {
    return [dict create tt_85 [dict create 1.2 $first] ss_0 [dict create 1.2 $second]]
}

puts "preamp: the gain limit, with k = 0.5"
expect "A k just over the need" {
    dict get [preamp::verdict [prediction [point 200.2 100e-15 1e-6] [point 300 100e-15 1e-6]] 100e-15 100.0 5e-6] least_at
} {tt_85 1.2}
expect "A k just under the need" {
    preamp::verdict [prediction [point 199.8 100e-15 1e-6] [point 300 100e-15 1e-6]] 100e-15 100.0 5e-6
} "error: *reaches A k = 99.9 at tt_85 1.2, under the 100.0*"

puts "preamp: the least gain in both orders"
expect "least second" {
    dict get [preamp::verdict [prediction [point 400 100e-15 1e-6] [point 300 100e-15 1e-6]] 100e-15 100.0 5e-6] least_at
} {ss_0 1.2}
expect "least first" {
    dict get [preamp::verdict [prediction [point 300 100e-15 1e-6] [point 400 100e-15 1e-6]] 100e-15 100.0 5e-6] least_at
} {tt_85 1.2}

puts "preamp: the current limit"
expect "supply just under preamp_current" {
    dict get [preamp::verdict [prediction [point 300 100e-15 4.999e-6] [point 300 100e-15 1e-6]] 100e-15 100.0 5e-6] least
} 150.0
expect "supply just over preamp_current" {
    preamp::verdict [prediction [point 300 100e-15 1e-6] [point 300 100e-15 5.001e-6]] 100e-15 100.0 5e-6
} "error: *draw 5.001 uA at ss_0, 1.2 V, over preamp_current"

puts "preamp: the headroom limit"
expect "headroom just over zero" {
    dict get [preamp::verdict [prediction [point 300 100e-15 1e-6 0.001] [point 300 100e-15 1e-6]] 100e-15 100.0 5e-6] least
} 150.0
expect "headroom just under zero" {
    preamp::verdict [prediction [point 300 100e-15 1e-6] [point 300 100e-15 1e-6 -0.001]] 100e-15 100.0 5e-6
} "error: ML1P leaves saturation at ss_0, 1.2 V (1 mV short)"

puts "preamp: bisection"
expect "root of a falling line" {
    format %.6f [preamp::bisect {apply {{x} {expr {0.3 - $x}}}} 0.0 1.0]
} 0.300000
expect "no sign change" {
    preamp::bisect {apply {{x} {expr {1.0 - $x}}}} 0.0 0.5
} "error: no operating point between 0.0 and 0.5 V*"

# kT/C at 85 C for 175 fF is sqrt(2 * 1.380649e-23 * 358.15 / 175e-15) = 0.2377 mV, and k = 175 / 193.7
puts "preamp: flying capacitors against the hand calculation"
set target [targets::read [file join $root targets brownout.tcl]]
expect "C and the thermal term at Cin = 18.7 fF" {
    set flying [preamp::flying $target 18.7e-15]
    format "%.0f fF %.4f mV" [expr {[dict get $flying c] * 1e15}] [expr {[dict get $flying sigma] * 1e3}]
} "175 fF 0.2631 mV"

puts "preamp: the built sizes against the hand calculation"
source [file join $root build brownout sizes.tcl]
source [file join $root build brownout preamp.tcl]
set sizes [dict get $sizes preamp]
set resistance [preamp::resistance $preamp_fits tt_85 [dict get $sizes resistor]]
set point [preamp::operate $sizes tt_85 1.2 $resistance]
expect "reference current is (vdd - VGS) / R" {
    set hand [expr {(1.2 - [dict get $point nodes nbias]) / $resistance}]
    expr {abs([dict get $point devices MB1 id] / $hand - 1.0) < 1e-3}
} 1
expect "supply is both bias branches and all four loads" {
    set sum [expr {[dict get $point devices MB1 id] + [dict get $point devices MB2 id]}]
    foreach name {ML1P ML1N ML2P ML2N} {
        set sum [expr {$sum + [dict get $point devices $name id]}]
    }
    expr {abs([dict get $point supply] / $sum - 1.0) < 1e-9}
} 1
expect "each tail carries both inputs" {
    expr {abs([dict get $point devices MT1 id] / (2.0 * [dict get $point devices MI1P id]) - 1.0) < 1e-3}
} 1
expect "inputs sit with VDS equal to VGS" {
    expr {[dict get $point devices MI1P vgs] == [dict get $point devices MI1P vds]}
} 1

finish
