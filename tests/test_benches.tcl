# Monitor bench and gate expansion tests

source [file join [file dirname [info script]] harness.tcl]
foreach file {logic.tcl clockgen.tcl flag.tcl brownout.tcl} {
    source [file join $root tool $file]
}
set folder [file join $root build tests benches]
file delete -force $folder

puts "logic: gate expansion"
expect "nor2 gives four transistors" {
    lmap {name type drain gate source} [logic::expand XN1 nor2 {clkb d2} q1] {list $name $type}
} {{XN1_NA nmos} {XN1_NB nmos} {XN1_PA pmos} {XN1_PB pmos}}
expect "nor2 PMOS in series through XN1_m, NMOS in parallel" {
    lsort [lmap {name type drain gate source} [logic::expand XN1 nor2 {clkb d2} q1] {list $type $drain $gate $source}]
} {{nmos q1 clkb vss} {nmos q1 d2 vss} {pmos XN1_m clkb vdd} {pmos q1 d2 XN1_m}}
expect "nor2 devices take the widths and bulks of their role" {
    lmap device [logic::devices {XN1 nor2 nor2 {clkb d2} q1} {nor2 {0.3e-6 1.0e-6 0.13e-6}}] {
        list [dict get $device kind] [format %.2f [expr {[dict get $device w] * 1e6}]] \
            [format %.2f [expr {[dict get $device l] * 1e6}]] [dict get $device nets b]
    }
} {{nmos 0.30 0.13 vss} {nmos 0.30 0.13 vss} {pmos 1.00 0.13 vdd} {pmos 1.00 0.13 vdd}}
expect "unknown gate type" {
    logic::expand XQ nand2 {a b} y
} "error: unknown gate nand2 in XQ"
expect "missing size role" {
    logic::devices {XN1 nor2 wide {clkb d2} q1} {nor2 {0.3e-6 1.0e-6 0.13e-6}}
} "error: gate XN1 has no size role wide"
expect "inverter on a role without a PMOS width" {
    logic::devices {XD2 inv gap_cap {x1} x2} {gap_cap {1.5e-6 0 1.5e-6}}
} "error: gate XD2 has no pmos width in role gap_cap"

# Bench deck on an ideal device
# The deck is kept up to its first .subckt line, and the cells signoff would supply
# after it are replaced by behavioural ones.
proc bench_deck {bench cell} {
    global root
    set path [file join $root build netlist bench_$bench.spice]
    if {![file readable $path]} {
        return -code error "bench netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [list "* $bench bench on an ideal device" ".param vdd=1.2" ".temp 27"]
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[string match ".subckt*" $line]} {
            break
        }
        lappend lines $line
    }
    lappend lines {*}[split $cell "\n"] ".end"
    return [join $lines "\n"]
}

# Run one bench deck, with its text changed by a string map of edits
proc bench_run {name bench cell expected {edits {}}} {
    global folder
    set run [file join $folder $name]
    spice::prepare $run [string map $edits [bench_deck $bench $cell]]
    return [lindex [spice::run [list $run] $expected] 0]
}

# Unit waveform, 1 ns edges centred on times in ns
proc unit_pwl {initial edges} {
    set points [list 0 $initial]
    set level $initial
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time next
        lappend points [format %.4fn [expr {$time - 0.5}]] $level [format %.4fn [expr {$time + 0.5}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Numbers within tolerance read as expected
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return $values
    }
    lmap value $values target $expected {
        if {[string is double -strict $value] && [string is double -strict $target]
                && abs($value - $target) <= $tolerance} {
            set target
        } else {
            set value
        }
    }
}

# Ideal clock generator
# Each edge is an offset (ns) from the clk edge that starts it, at 0.1 us + k us or
# 0.6 us + k us. Changes replace offsets in single cycles, where never drops the edge
# and leaves its line stuck.
set clock_nominal {p2_off 3 p2b_off 3 p1a_on 13 p1_on 18 p1b_on 18 p1a_off 3 p1_off 8 p1b_off 8 p2_on 20 p2b_on 20}

proc clock_cell {offsets changes} {
    set cell [list ".subckt brownout_clockgen [clockgen::ports]"]
    foreach {line initial events} {
        p1  0 {p1_on 100 1 p1_off 600 0}
        p1b 1 {p1b_on 100 0 p1b_off 600 1}
        p1a 0 {p1a_on 100 1 p1a_off 600 0}
        p2  1 {p2_off 100 0 p2_on 600 1}
        p2b 0 {p2b_off 100 1 p2b_on 600 0}
    } {
        set edges {}
        for {set k 0} {$k < 12} {incr k} {
            set cycle $offsets
            if {[dict exists $changes $k]} {
                set cycle [dict merge $cycle [dict get $changes $k]]
            }
            foreach {key base level} $events {
                set offset [dict get $cycle $key]
                if {$offset ne "never"} {
                    lappend edges [list [expr {$base + 1000 * $k + $offset}] $level]
                }
            }
        }
        lappend cell "V$line unit_$line vss [unit_pwl $initial $edges]" "B$line $line vss V = v(vdd, vss) * v(unit_$line, vss)"
    }
    lappend cell "Vpl pl vss 0" ".ends"
    return [join $cell "\n"]
}

# Run the clock bench
proc clock_figures {name replaced {changes {}}} {
    global clock_nominal
    set cell [clock_cell [dict merge $clock_nominal $replaced] $changes]
    set figures [bench_run clock_$name clock $cell {gap_ns width_ns}]
    return [list [dict get $figures gap_ns] [dict get $figures width_ns]]
}

# Same change from one cycle on
proc from_cycle {first change} {
    set changes {}
    for {set k $first} {$k < 12} {incr k} {
        dict set changes $k $change
    }
    return $changes
}

puts "clock bench: ideal clock generators"
expect "nominal edges, gaps of 10 and 12 ns" {
    near [clock_figures nominal {}] {10 483} 0.02
} {10 483}
expect "gap of 4.9 ns before phase 1" {
    near [clock_figures gap_one {p1a_on 7.9}] {4.9 483} 0.02
} {4.9 483}
expect "gap of 4.9 ns before phase 2" {
    near [clock_figures gap_two {p2_on 12.9 p2b_on 12.9}] {4.9 490} 0.02
} {4.9 490}
expect "gap from the later of p2 and p2b" {
    near [clock_figures p2b_late {p2b_off 6}] {7 483} 0.02
} {7 483}
expect "gap to the earliest of p1, p1b and p1a" {
    near [clock_figures p1b_early {p1b_on 11}] {8 483} 0.02
} {8 483}
expect "gap from the later of p1 and p1b" {
    near [clock_figures p1b_late {p1b_off 14}] {6 483} 0.02
} {6 483}
expect "gap from p1a falling last" {
    near [clock_figures p1a_late {p1a_off 16}] {4 483} 0.02
} {4 483}
expect "overlapping phases give a negative gap" {
    near [clock_figures overlap {p1a_on 1}] {-2 483} 0.02
} {-2 483}
expect "gap of 4.9 ns in the first cycle only" {
    near [clock_figures first_cycle {} {1 {p1a_on 7.9}}] {4.9 483} 0.02
} {4.9 483}
expect "gap of 4.9 ns in the tenth cycle only" {
    near [clock_figures tenth_cycle {} {10 {p2_on 12.9 p2b_on 12.9}}] {4.9 483} 0.02
} {4.9 483}
expect "phase 1 of 399 ns" {
    near [clock_figures width_one {p1_on 109 p1b_on 109}] {10 399} 0.02
} {10 399}
expect "phase 2 of 399 ns" {
    near [clock_figures width_two {p2_on 104 p2b_on 104}] {10 399} 0.02
} {10 399}
expect "phase 1 of 399 ns in the fifth cycle only" {
    near [clock_figures width_fifth {} {5 {p1_on 109 p1b_on 109}}] {10 399} 0.02
} {10 399}
expect "phase 1 starts with the later of p1 and p1b" {
    near [clock_figures p1b_start {p1b_on 40}] {10 468} 0.02
} {10 468}
expect "phase 1 ends with the earlier of p1 and p1b" {
    near [clock_figures p1_end {p1_on 60 p1_off 2}] {10 442} 0.02
} {10 442}
expect "phase 2 starts with the later of p2 and p2b" {
    near [clock_figures p2b_start {p2b_on 60}] {10 443} 0.02
} {10 443}
expect "phase 2 ends with the earlier of p2 and p2b" {
    near [clock_figures p2_end {p2_off 2 p2b_off 40 p1a_on 50 p1_on 55 p1b_on 55 p2_on 60 p2b_on 60}] {10 442} 0.02
} {10 442}
expect "p2 stuck low from the fourth cycle" {
    clock_figures p2_stuck {} [from_cycle 4 {p2_on never}]
} "error: *measure*p2_on*"
expect "p1 stuck high from the sixth cycle" {
    clock_figures p1_stuck {} [from_cycle 6 {p1_off never}]
} "error: *measure*p1_off*"
expect "p1a never rises" {
    clock_figures p1a_missing {} [from_cycle 0 {p1a_on never}]
} "error: *measure*p1a_on*"
expect "p2b stuck high from the ninth cycle" {
    clock_figures p2b_stuck {} [from_cycle 9 {p2b_on never}]
} "error: *measure*p2b_on*"

# Ideal monitor of the drop bench
# bor_n is the rail times a gate that releases at 2 us. At each level the gate
# alternately falls and rises at the given times (us) after the rail starts to fall,
# and it rises again at the recovery time (us), once the rail is back.
proc drop_cell {timings {recovery 2.6}} {
    if {$timings eq "stuck"} {
        return [join [list ".subckt brownout [brownout::ports]" "Bflag bor_n vss V = 0" ".ends"] "\n"]
    }
    set edges [list [list 2000 1]]
    set start [expr {$xschem::drop_first * 1e9}]
    foreach times $timings {
        set level 0
        foreach time $times {
            lappend edges [list [expr {$start + $time * 1e3}] $level]
            set level [expr {1 - $level}]
        }
        if {$recovery ne "never"} {
            lappend edges [list [expr {$start + $recovery * 1e3}] 1]
        }
        set start [expr {$start + $xschem::drop_period * 1e9}]
    }
    return [join [list ".subckt brownout [brownout::ports]" "Vgate gate vss [unit_pwl 0 $edges]" \
        "Bflag bor_n vss V = v(vdd, vss) * v(gate, vss)" ".ends"] "\n"]
}

# Run the drop bench, one word a level
# spice::parse keeps only the last value printed under a name, so the levels are read
# from the run's log, with high or held where the bench printed nothing.
proc drop_figures {name timings {recovery 2.6} {edits {}}} {
    global folder
    bench_run drop_$name drop [drop_cell $timings $recovery] {assert_us} $edits
    set found {}
    foreach line [drop_log $name] {
        if {[regexp {^\s*assert_us\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend found $value
        } elseif {[regexp {^level \S+ V: bor_n is still above half} $line]} {
            lappend found high
        } elseif {[regexp {^level \S+ V: the flag was not released} $line]} {
            lappend found held
        }
    }
    return $found
}

# Lines of a drop run's log
proc drop_log {name} {
    global folder
    set channel [open [file join $folder drop_$name ngspice.out] r]
    set log [read $channel]
    close $channel
    return [split $log "\n"]
}

# Levels of a drop run as its log names them, with high or held where one did not assert
proc drop_levels {name} {
    set found {}
    foreach line [drop_log $name] {
        if {[regexp {^level \S+ V: asserted after (\S+) us} $line -> value]} {
            lappend found [format %.3g $value]
        } elseif {[regexp {^level \S+ V: bor_n is still above half} $line]} {
            lappend found high
        } elseif {[regexp {^level \S+ V: the flag was not released} $line]} {
            lappend found held
        }
    }
    return $found
}

# Rail changes that a drop run refused, as level and times
proc drop_refusals {name} {
    set found {}
    foreach line [drop_log $name] {
        if {[regexp {^level (\S+) V: a rail change runs from (\S+) ns to (\S+) ns} $line -> level begin end]} {
            lappend found [format "%.2g %.1f %.1f" $level $begin $end]
        }
    }
    return $found
}

# Move one rail change of the drop deck by a number of ns
# The times are matched with the spaces around them, so 3.15u never matches 13.15u.
proc drop_shift {begin end shift} {
    set map {}
    foreach time [list $begin $end] {
        lappend map " [format %gu $time] " " [format %gu [expr {$time + $shift * 1e-3}]] "
    }
    return $map
}

# Count of refused rail changes and the first one
proc drop_refused {name} {
    set found [drop_refusals $name]
    return [list [llength $found] [lindex $found 0]]
}

puts "drop bench: ideal monitors"
expect "1.96 us at every level" {
    near [drop_figures late [lrepeat 8 1.96]] [lrepeat 8 1.96] 0.002
} [lrepeat 8 1.96]
expect "times rising with depth" {
    near [drop_figures rising {0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.9}] {0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.9} 0.002
} {0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.9}
expect "times falling with depth" {
    near [drop_figures falling {1.9 1.5 1.3 1.1 0.9 0.7 0.5 0.3}] {1.9 1.5 1.3 1.1 0.9 0.7 0.5 0.3} 0.002
} {1.9 1.5 1.3 1.1 0.9 0.7 0.5 0.3}
expect "assertion during the fall" {
    near [drop_figures during_fall [lrepeat 8 0.05]] [lrepeat 8 0.05] 0.002
} [lrepeat 8 0.05]
expect "last assertion after a release within the level" {
    near [drop_figures glitch [lrepeat 8 {0.5 1.0 1.5}]] [lrepeat 8 1.5] 0.002
} [lrepeat 8 1.5]
expect "last assertion after a brief late release" {
    near [drop_figures late_glitch [lrepeat 8 {0.5 1.5 1.6}]] [lrepeat 8 1.6] 0.002
} [lrepeat 8 1.6]
expect "1.99 us at one level" {
    near [drop_figures level_end_in {1 1 1 1 1.99 1 1 1}] {1 1 1 1 1.99 1 1 1} 0.002
} {1 1 1 1 1.99 1 1 1}
expect "2.01 us at one level, past its end, prints no time" {
    drop_figures level_end_out {1 1 1 1 1.99 2.01 1 1}
} "error: *printed no value for 'assert_us'"
expect "2.01 us at one level is named in the log" {
    drop_levels level_end_out
} {1 1 1 1 1.99 high 1 1}
expect "no assertion at 0.6 V prints no time" {
    drop_figures never_06 {1 1 1 1 {} 1 1 1}
} "error: *printed no value for 'assert_us'"
expect "no assertion at 0.6 V is named in the log" {
    drop_levels never_06
} {1 1 1 1 high 1 1 1}
expect "asserted before the fall to 0.3 V prints no time" {
    drop_figures held_03 {1 1 1 1 1 1 1 -0.2}
} "error: *printed no value for 'assert_us'"
expect "asserted before the fall to 0.3 V is named in the log" {
    drop_levels held_03
} {1 1 1 1 1 1 1 held}
expect "recovery on the second decision after the return" {
    near [drop_figures two_decisions [lrepeat 8 1] 3.96] [lrepeat 8 1] 0.002
} [lrepeat 8 1]
expect "no recovery after the first level prints no time" {
    drop_figures no_recovery [lrepeat 8 1] never
} "error: *printed no value for 'assert_us'"
expect "no recovery after the first level is named in the log" {
    drop_levels no_recovery
} {1 held held held held held held held}
expect "monitor that never asserts" {
    drop_figures never [lrepeat 8 {}]
} "error: *printed no value for 'assert_us'"
expect "monitor that never releases" {
    drop_figures stuck stuck
} "error: *printed no value for 'assert_us'"

puts "drop bench: rail changes against the clock"
expect "fall starting 49.3 ns after the edge prints no time" {
    drop_figures early_fall [lrepeat 8 1] 2.6 [drop_shift 11.15 11.25 -1]
} "error: *printed no value for 'assert_us'"
expect "fall starting 49.3 ns after the edge is named in the log" {
    drop_refused early_fall
} {1 {0.8 49.* 148.*}}
expect "fall ending as clk rises prints no time" {
    drop_figures fall_at_edge [lrepeat 8 1] 2.6 [drop_shift 3.15 3.25 -150]
} "error: *printed no value for 'assert_us'"
expect "fall ending as clk rises is named in the log" {
    drop_refused fall_at_edge
} {1 {1 900.* 999.*}}
expect "return ending 151 ns after the edge prints no time" {
    drop_figures late_return [lrepeat 8 1] 2.6 [drop_shift 29.15 29.25 1.5]
} "error: *printed no value for 'assert_us'"
expect "return ending 151 ns after the edge is named in the log" {
    drop_refused late_return
} {1 {0.4 51.* 151.*}}

# Ideal monitor of the ramp bench
# The gate toggles at each given rail level (V), which the 12 mV/us ramp reaches at
# a known time.
proc ramp_cell {levels {initial 0}} {
    set edges {}
    set next [expr {1 - $initial}]
    foreach level $levels {
        lappend edges [list [expr {$level / 1.2 * 100e3}] $next]
        set next [expr {1 - $next}]
    }
    return [join [list ".subckt brownout [brownout::ports]" "Vgate gate vss [unit_pwl $initial $edges]" \
        "Bflag bor_n vss V = v(vdd, vss) * v(gate, vss)" ".ends"] "\n"]
}

# Run the ramp bench
proc ramp_release {name levels {initial 0}} {
    dict get [bench_run ramp_$name ramp [ramp_cell $levels $initial] {release_v}] release_v
}

puts "ramp bench: ideal monitors"
expect "release at 1.10 V" {
    near [ramp_release nominal 1.10] 1.10 0.001
} 1.10
expect "release at 1.068 V" {
    near [ramp_release low 1.068] 1.068 0.001
} 1.068
expect "bor_n following the rail below 0.3 V" {
    near [ramp_release start_up {0.25 1.10} 1] 1.10 0.001
} 1.10
expect "bor_n following the rail past 0.3 V" {
    near [ramp_release past_bottom {0.32 1.10} 1] 0.3 0.001
} 0.3
expect "brief release at 0.5 V ahead of the one at 1.10 V" {
    near [ramp_release brief {0.5 0.52 1.10}] 0.5 0.001
} 0.5
expect "release after the ramp, at 101 us" {
    near [ramp_release after_ramp 1.212] 1.2 0.001
} 1.2
expect "release after the transient ends, at 104 us" {
    ramp_release after_stop 1.248
} "error: *printed no value for 'release_v'"
expect "monitor that never releases" {
    ramp_release never {}
} "error: *printed no value for 'release_v'"

# Ideal monitor of the low-rail bench
# low is asserted below the threshold. The comparator decides in a 40 ns window after
# each clk rise, as pl does, and below its failing rail outp rises in place of outn
# (swap), both rise (both) or neither does (neither).
# Both switch through a tanh of 1 mV, because a hard step stops the transient with a
# timestep too small as the rail returns. At the switching rail the output is exactly
# half the rail, so the bench's comparisons still switch there.
proc lowrail_cell {threshold failing {kind swap}} {
    lassign [dict get {swap {0 1} both {1 1} neither {0 0}} $kind] wrong_n wrong_p
    set rail "v(vdd, vss)"
    set right "0.5 * (1 + tanh(($rail - $failing) / 1m))"
    set wrong "0.5 * (1 + tanh(($failing - $rail) / 1m))"
    set cell [list ".subckt brownout [brownout::ports]"]
    foreach {instance name nets} [brownout::cells] {
        if {$name eq "brownout_flag"} {
            lappend cell "$instance $nets $name"
        }
    }
    lappend cell "Vwindow window vss pulse(0 1 119.5n 1n 1n 39n 1u)" \
        "Bn outn vss V = $rail * v(window, vss) * ($right + $wrong_n * $wrong)" \
        "Bp outp vss V = $rail * v(window, vss) * $wrong_p * $wrong" ".ends" \
        ".subckt brownout_flag [flag::ports]" "Blow low vss V = $rail * 0.5 * (1 + tanh(($threshold - $rail) / 1m))" \
        "Bflag bor_n vss V = $rail - v(low, vss)" "Bhyst hyst vss V = 0" ".ends"
    return [join $cell "\n"]
}

# Run the low-rail bench
proc lowrail_figures {name threshold failing {kind swap}} {
    set figures [bench_run lowrail_$name lowrail [lowrail_cell $threshold $failing $kind] {threshold_v failing_v margin_mv}]
    lmap key {threshold_v failing_v margin_mv} {dict get $figures $key}
}

# Check against the true rails
# Each search ends within its 3 mV resolution below the true rail.
proc lowrail_check {figures threshold failing} {
    lassign $figures found_threshold found_failing margin
    set checks [list \
        [expr {$found_threshold > $threshold - 3e-3 && $found_threshold <= $threshold}] \
        [expr {$found_failing > $failing - 3e-3 && $found_failing <= $failing}] \
        [expr {abs($margin - ($found_threshold - $found_failing) * 1e3) < 0.01}]]
    if {$checks eq {1 1 1}} {
        return ok
    }
    return $figures
}

# Reason the bench gave for printing nothing
proc lowrail_refusal {name threshold failing {kind swap}} {
    global folder
    if {![catch {lowrail_figures $name $threshold $failing $kind} message]} {
        return "printed $message"
    }
    if {![string match "*printed no value for 'threshold_v'" $message]} {
        return "error: $message"
    }
    set channel [open [file join $folder lowrail_$name ngspice.out] r]
    set log [read $channel]
    close $channel
    foreach line [split $log "\n"] {
        if {[regexp {^the (detector|comparator) } $line]} {
            return [string trim $line]
        }
    }
    return "no reason given"
}

puts "low-rail bench: ideal monitors"
expect "margin of 8 mV reads under 12 mV" {
    set figures [lowrail_figures tight 0.908 0.900]
    list [lowrail_check $figures 0.908 0.900] [expr {[lindex $figures 2] < 12}]
} {ok 1}
expect "margin of 16 mV reads 12 mV or more" {
    set figures [lowrail_figures clear 0.916 0.900]
    list [lowrail_check $figures 0.916 0.900] [expr {[lindex $figures 2] >= 12}]
} {ok 1}
expect "margin of 100 mV" {
    lowrail_check [lowrail_figures wide 0.95 0.85] 0.95 0.85
} ok
expect "both outputs high count as wrong" {
    lowrail_check [lowrail_figures both_high 0.95 0.85 both] 0.95 0.85
} ok
expect "no decision counts as wrong" {
    lowrail_check [lowrail_figures no_decision 0.95 0.85 neither] 0.95 0.85
} ok
expect "comparator right at the bottom gives the bottom as bound" {
    lowrail_check [lowrail_figures right_at_bottom 0.95 0.2] 0.95 0.3
} ok
expect "comparator wrong above the threshold" {
    set figures [lowrail_figures wrong_above 0.85 0.95]
    list [lowrail_check $figures 0.85 0.95] [expr {[lindex $figures 2] < -90}]
} {ok 1}
expect "detector asserted at the top of the window" {
    lowrail_refusal detector_high 1.10 0.85
} "the detector is asserted at the top of the window"
expect "detector never asserted" {
    lowrail_refusal detector_low 0.25 0.2
} "the detector is not asserted at *"
expect "comparator wrong at the top of the window" {
    lowrail_refusal wrong_at_top 0.90 1.10
} "the comparator decides wrongly at the top of the window"
expect "comparator that never decides" {
    lowrail_refusal undecided 0.90 1.5 neither
} "the comparator decides wrongly at the top of the window"

finish
