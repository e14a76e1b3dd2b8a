# Trip-per-code agreement check

namespace eval trip_code {
    # Largest error in local trim steps
    variable limit 1.0

    # Trips judged at every code, with the hysteresis switch off and on
    variable edges {fall rise}
}

# Deck that solves the extracted divider at every code of one corner
proc trip_code::deck {corner netlist counts codes prediction} {
    set bits [llength [dict get $counts trim]]
    set lines [list "* trip per code, extracted divider, $corner" [corners::header $corner]]
    lappend lines ".include $netlist"

    # Use KLU, because the sparse solver takes about fourteen times longer per point with the wiring capacitors in
    lappend lines ".option klu"
    lappend lines "Vdd vdd 0 1.2"
    set gates {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "Vtrim$bit trim$bit 0 0"
        lappend gates trim$bit
    }
    lappend lines "Vhyst hyst 0 0"
    lappend lines "Xdivider vdd 0 vtap $gates hyst brownout_divider"
    lappend lines ".control" "set num_threads=1"

    # Hold the rail at the predicted trip of each code and edge, gates on the rail
    for {set code 0} {$code < $codes} {incr code} {
        foreach edge $trip_code::edges hyst {0 1} {
            set rail [format %.6f [dict get $prediction $corner code $code $edge]]
            lappend lines "alter vdd dc=$rail"
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend lines "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) ? $rail : 0}]"
            }
            lappend lines "alter vhyst dc=[expr {$hyst ? $rail : 0}]"
            lappend lines "op" "let ${edge}_$code = v(vtap) / v(vdd)" "print ${edge}_$code"
        }
    }

    # Measure the current at 1.2 V and the default code, flag released
    set default [dict get $counts default]
    lappend lines "alter vdd dc=1.2" "alter vhyst dc=0"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter vtrim$bit dc=[expr {(($default >> $bit) & 1) ? 1.2 : 0}]"
    }
    lappend lines "op" "let current_ua = -i(vdd) * 1e6" "print current_ua"
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Compare implied trips with the prediction; return the rows and the worst
proc trip_code::judge {prediction simulated vref} {
    variable limit
    variable edges
    set rows {}
    set worst -1.0
    set worst_at {}
    dict for {corner data} $prediction {
        if {![dict exists $simulated $corner]} {
            return -code error "no simulated trips for corner $corner"
        }
        dict for {code figures} [dict get $data code] {
            foreach edge $edges {
                if {![dict exists $simulated $corner $code $edge]} {
                    return -code error "no simulated $edge trip for corner $corner, code $code"
                }
                set ratio [dict get $simulated $corner $code $edge]
                if {![string is double -strict $ratio] || $ratio <= 0.0 || $ratio >= 1.0} {
                    return -code error "tap ratio '$ratio' at corner $corner, code $code, $edge is not between 0 and 1"
                }
                set implied [expr {$vref / $ratio}]
                set error [expr {($implied - [dict get $figures $edge]) / [dict get $figures step]}]
                lappend rows [list $corner $code $edge [dict get $figures $edge] $implied $error]
                if {abs($error) > $worst} {
                    set worst [expr {abs($error)}]
                    set worst_at [list $corner $code $edge $error]
                }
            }
        }
    }
    if {$worst < 0} {
        return -code error "the prediction holds no code"
    }
    return [dict create rows $rows worst $worst worst_at $worst_at failed [expr {$worst > $limit}]]
}

# Print the table: tt_85 in full and the worst corner of every code
proc trip_code::report {verdict} {
    variable limit
    puts [format "%4s  %-4s  %-10s %-10s %10s  %s" code edge predicted simulated error "worst corner (error in LSB)"]
    set by_code [dict create]
    foreach row [dict get $verdict rows] {
        lassign $row corner code edge trip implied error
        set key [list $code $edge]
        if {$corner eq "tt_85"} {
            dict set by_code $key typical [list $trip $implied $error]
        }
        if {![dict exists $by_code $key worst] || abs($error) > abs([lindex [dict get $by_code $key worst] 1])} {
            dict set by_code $key worst [list $corner $error]
        }
    }
    dict for {key data} $by_code {
        lassign $key code edge
        lassign [dict get $data worst] corner error
        if {[dict exists $data typical]} {
            lassign [dict get $data typical] trip implied typical
            puts [format "%4d  %-4s  %.5f V  %.5f V  %+6.3f LSB  %s (%+.3f)" $code $edge $trip $implied $typical $corner $error]
        } else {
            puts [format "%4d  %-4s  %-10s %-10s %10s  %s (%+.3f)" $code $edge - - - $corner $error]
        }
    }
    lassign [dict get $verdict worst_at] corner code edge error
    set word [expr {[dict get $verdict failed] ? "FAIL" : "PASS"}]
    puts [format "trip_code: worst error %+.3f LSB at code %d, %s trip, %s; limit %.1f LSB: %s" \
        $error $code $edge $corner $limit $word]
}

# Solve the extracted divider at every corner and judge it
proc trip_code::run {target sizes prediction netlist rundir} {
    variable edges
    if {![file readable $netlist]} {
        return -code error "extracted netlist $netlist not found; run 'signoff extract' first"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+brownout_divider\s} $text]} {
        return -code error "$netlist holds no subcircuit brownout_divider"
    }
    set counts [divider::counts $target]
    set codes [dict get $counts codes]
    set netlist [file normalize $netlist]

    puts "trip_code: solving the extracted divider at [dict size $prediction] corners and $codes codes"
    set folders {}
    set expected {current_ua}
    for {set code 0} {$code < $codes} {incr code} {
        foreach edge $edges {
            lappend expected ${edge}_$code
        }
    }
    dict for {corner data} $prediction {
        set folder [file join $rundir $corner]
        spice::prepare $folder [deck $corner $netlist $counts $codes $prediction]
        lappend folders $folder
    }
    set results [spice::run $folders $expected]

    set simulated [dict create]
    foreach corner [dict keys $prediction] figures $results {
        for {set code 0} {$code < $codes} {incr code} {
            foreach edge $edges {
                dict set simulated $corner $code $edge [dict get $figures ${edge}_$code]
            }
        }
        puts [format "trip_code: divider current at 1.2 V, code %d, %s: %.3f uA" \
            [dict get $counts default] $corner [dict get $figures current_ua]]
    }
    set verdict [judge $prediction $simulated [dict get $target vref]]
    report $verdict
    return [dict get $verdict failed]
}
