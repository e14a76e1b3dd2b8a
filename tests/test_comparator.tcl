# Comparator sizing and offset bench tests

source [file join [file dirname [info script]] harness.tcl]
set folder [file join $root build tests comparator]
file delete -force $folder

puts "comparator: MIM units against the kit's area and edge capacitance"
expect "unit of 50 fF, within the 5 nm grid" {
    set side [comparator::mim_side 50e-15]
    list [format "%.3f" [expr {$side * 1e6}]] [expr {abs([comparator::mim_value $side] - 50e-15) < 0.05e-15}]
} {5.720 1}
expect "7 um square by hand" {
    format %.2f [expr {[comparator::mim_value 7e-6] * 1e15}]
} [format %.2f [expr {1.5 * 49 + 0.04 * 28}]]

puts "comparator: pair spread"
expect "differences of 1 and -1 mV" {
    format %.6f [comparator::pair_sigma {v0 0.501 v1 0.500 v2 0.499 v3 0.500} v 2]
} 0.001414
expect "missing sample" {
    comparator::pair_sigma {v0 0.501 v1 0.500 v2 0.499} v 2
} "error: *"

puts "comparator: offset budget"
set probes [dict create vos 3e-3 charge 5e-18]
expect "thermal term by hand at 85 C" {
    set budget [comparator::budget 200e-15 31.1e-15 235.0 $probes 19.8e-3 85.0]
    format %.4f [expr {[dict get $budget terms thermal] * 1e3}]
} [format %.4f [expr {3e3 * sqrt(2 * 1.380649e-23 * 358.15 / 200e-15) / (200.0 / 231.1)}]]
expect "10 fF total above 3 mV" {
    expr {[dict get [comparator::budget 10e-15 31.1e-15 235.0 $probes 19.8e-3 85.0] total] > 3e-3}
} 1
expect "injection as dq / C" {
    format %.4f [expr {[dict get [comparator::budget 100e-15 31.1e-15 235.0 $probes 19.8e-3 85.0] terms injection] * 1e3}]
} [format %.4f [expr {3e3 * 5e-18 / 100e-15}]]

puts "comparator: worst point of a switch, in both orders"
proc linear {scale corner rail node width} {
    return [expr {$scale * $node}]
}
expect "lower conductance second" {
    lindex [comparator::least {{tt_85 1.2 0.6} {ss_0 1.07 0.3}} {linear 1.0} 1e-6] 1
} {ss_0 1.07 0.3}
expect "lower conductance first" {
    lindex [comparator::least {{ss_0 1.07 0.3} {tt_85 1.2 0.6}} {linear 1.0} 1e-6] 1
} {ss_0 1.07 0.3}
expect "width for 50 kohm" {
    set sized [comparator::switch_width {{ss_0 1.07 0.5}} {linear 40.0} 50e3]
    list [format %.2f [expr {[dict get $sized w] * 1e6}]] [format %.1f [expr {[dict get $sized resistance] / 1e3}]]
} {1.00 50.0}
expect "limit just under 50 kohm takes the next grid step" {
    format %.2f [expr {[dict get [comparator::switch_width {{ss_0 1.07 0.5}} {linear 40.0} 49.9e3] w] * 1e6}]
} 1.01

puts "comparator: switch tables against the main table"
expect "5 um reads the main table" {
    expr {[gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2 5e-6] == [gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2]}
} 1
expect "1 um between its neighbours" {
    set narrow [gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2 0.5e-6]
    set middle [gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2 0.75e-6]
    set wide [gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2 1e-6]
    expr {($middle - $narrow) * ($middle - $wide) <= 0}
} 1
expect "narrower than the switch tables" {
    gmid::conductance sg13_lv_nmos tt_27 0.13e-6 0.8 0.2 0.1e-6
} "error: width = 0.1e-6 is outside the table range*"
expect "longer than the switch tables" {
    gmid::conductance sg13_lv_nmos tt_27 0.5e-6 0.8 0.2 0.3e-6
} "error: l = 0.5e-6 is outside the table range*"

expect "switch table of another width" {
    set copy [file join $folder tables sg13_lv_nmos]
    file mkdir $copy
    file copy -force [gmid::path sg13_lv_nmos tt_27 1e-6] [file join $copy tt_27_w0.5.tbl]
    set saved $gmid::folder
    set gmid::folder [file join $folder tables]
    set status [catch {gmid::table sg13_lv_nmos tt_27 0.5e-6} message]
    set gmid::folder $saved
    list $status [string match "*swept at a width of 1e-06 m, expected 5e-07 m" $message]
} {1 1}

puts "comparator: clock levels of the gm check"
expect "phase 1 with the latch in reset" {
    gm_check::clock_levels 1.2 phase1
} {p1 1.2 p1b 0 p1a 1.2 p2 0 p2b 1.2 pl 0}
expect "unknown clock state" {
    gm_check::clock_levels 1.2 phase3
} "error: unknown clock state 'phase3'"
expect "unknown port" {
    gm_check::port_net clk
} "error: unknown comparator port 'clk'"

# Offset bench on an ideal comparator
# The bench's own deck and control script run against a behavioural comparator that decides
# on vtap - vref against a known offset, with C so large that the kT/C draw vanishes.
set bench [file join $root build netlist bench_offset.spice]
proc bench_deck {offset {kind normal}} {
    global bench
    if {![file readable $bench]} {
        return -code error "bench netlist not found: $bench"
    }
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set lines [list "* offset bench on an ideal comparator" ".param vdd=1.2" ".temp 85" ".option seed=1"]
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[string match ".subckt*" $line]} {
            break
        }
        if {[string match ".param cflying=*" $line]} {
            set line ".param cflying=1 kflying=1"
        }
        lappend lines $line
    }
    set above [dict get {normal "v(vtap, vref) - off" stuck "-1" swapped "off - v(vtap, vref)"} $kind]
    lappend lines ".subckt brownout_comparator vdd vss outp outn vtap vref p1 p1b p1a p2 p2b pl" ".param off=$offset" \
        "Bp outp vss V = v(vdd) * u(v(pl) - 0.6) * u($above)" \
        "Bn outn vss V = v(vdd) * u(v(pl) - 0.6) * u(-($above))" ".ends" ".end"
    return [join $lines "\n"]
}

# Run the bench on one ideal comparator and return its offset in mV
proc bench_offset {name offset {kind normal}} {
    global folder
    set run [file join $folder $name]
    spice::prepare $run [bench_deck $offset $kind]
    set figures [lindex [spice::run [list $run] {offset_mv}] 0]
    return [dict get $figures offset_mv]
}

puts "offset bench: ideal comparators"
foreach {name offset} {small 1.234e-3 negative -0.777e-3 widened -10e-3 far_inside 250e-3} {
    expect "offset [expr {$offset * 1e3}] mV found" {
        set found [bench_offset $name $offset]
        expr {abs($found - $offset * 1e3) <= 0.05}
    } 1
}
expect "offset past the widest bracket" {
    bench_offset far_outside 260e-3
} "error: *printed no value for 'offset_mv'"
expect "comparator that never decides" {
    bench_offset stuck 0 stuck
} "error: *printed no value for 'offset_mv'"
expect "comparator of the wrong sense" {
    bench_offset swapped 1e-3 swapped
} "error: *printed no value for 'offset_mv'"

finish
