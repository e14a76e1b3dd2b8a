# gm and gm/ID agreement check

namespace eval gm_check {
    # Largest relative difference
    variable limit 0.15

    # Corners of the check
    variable corners {tt_85 ss_0 ff_85}

    # Trim codes and hysteresis of the two switch settings
    variable settings {all_on {31 1} hyst_only {0 1}}
}

# Ports of a subcircuit, from the netlist
proc gm_check::ports {netlist cell} {
    if {![file readable $netlist]} {
        return -code error "netlist not found: $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        return -code error "$netlist holds no subcircuit $cell"
    }
    return [string trim $ports]
}

# Clock levels of the comparator: phase 1 with the latch in reset, or phase 2's gates closed
# as well, with p1a still high so that the auto-zero loops hold the preamplifier's inputs.
proc gm_check::clock_levels {rail state} {
    switch -- $state {
        phase1 {
            return [dict create p1 $rail p1b 0 p1a $rail p2 0 p2b $rail pl 0]
        }
        gates2 {
            return [dict create p1 0 p1b $rail p1a $rail p2 $rail p2b 0 pl 0]
        }
    }
    return -code error "unknown clock state '$state'"
}

# Whether a switch conducts at a set of clock levels
proc gm_check::closed {type gate levels} {
    set high [expr {[dict get $levels $gate] > 0}]
    return [expr {$type eq "nmos" ? $high : !$high}]
}

# Switches that first close in a clock state: name, type, role and the state's tag
# The second state prints only the switches that phase 1 left open.
proc gm_check::closing {rail} {
    set list {}
    set first [clock_levels $rail phase1]
    set second [clock_levels $rail gates2]
    foreach {name type role drain gate source} [comparator::switches] {
        if {[closed $type $gate $first]} {
            lappend list $name $type $role gds
        } elseif {[closed $type $gate $second]} {
            lappend list $name $type $role gds2
        }
    }
    return $list
}

# Net of each comparator port in the operating-point deck
proc gm_check::port_net {port} {
    switch -- $port {
        vss {return 0}
        vdd - vtap - vref - outp - outn - p1 - p1b - p1a - p2 - p2b - pl {return $port}
    }
    return -code error "unknown comparator port '$port'"
}

# Lines that print one switch's channel conductance
proc gm_check::switch_lines {name type prefix} {
    set tag [string tolower $name]
    return [list "let ${prefix}_$tag = @n.xcomp.x$tag.n[preamp::model $type]\[gds\]" "print ${prefix}_$tag"]
}

# Operating-point deck of the comparator, in phase 1 and then with phase 2's gates closed
proc gm_check::comparator_deck {corner rail netlist sizes vref} {
    set nets [lmap port [ports $netlist brownout_comparator] {port_net $port}]
    set lines [list "* gm agreement, brownout_comparator, $corner, $rail V" [corners::header $corner]]
    lappend lines ".include $netlist" "Vdd vdd 0 $rail" "Vref vref 0 $vref" "Vtap vtap 0 $vref"
    dict for {clock level} [clock_levels $rail phase1] {
        lappend lines "V$clock $clock 0 $level"
    }
    lappend lines "Xcomp $nets brownout_comparator" ".control" "set num_threads=1" "op"

    # Print the preamplifier's devices and the switches that phase 1 closes
    foreach {name type width length multiplier drain gate source} [preamp::instances [dict get $sizes preamp]] {
        set device "@n.xcomp.x1.x[string tolower $name].n[preamp::model $type]"
        set tag [string tolower $name]
        lappend lines "let gm_$tag = $device\[gm\]" "print gm_$tag"
        lappend lines "let id_$tag = abs($device\[ids\])" "print id_$tag"
    }
    set closing [closing $rail]
    foreach {name type role prefix} $closing {
        if {$prefix eq "gds"} {
            lappend lines {*}[switch_lines $name $type $prefix]
        }
    }
    foreach {name type role drain gate source} [comparator::switches] {
        if {$role eq "zero"} {
            set tag [string tolower $name]
            lappend lines "let node_$tag = v(xcomp.$source)" "print node_$tag"
        }
    }

    # Close phase 2's gates and print the switches that they add
    dict for {clock level} [clock_levels $rail gates2] {
        lappend lines "alter v$clock dc=$level"
    }
    lappend lines "op"
    foreach {name type role prefix} $closing {
        if {$prefix eq "gds2"} {
            lappend lines {*}[switch_lines $name $type $prefix]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Operating-point deck of the divider at each switch setting
proc gm_check::divider_deck {corner rail netlist divider} {
    set bits [llength [dict get $divider trim_units]]
    variable settings
    set lines [list "* switch on-resistance, brownout_divider, $corner, $rail V" [corners::header $corner]]
    lappend lines ".include $netlist" "Vdd vdd 0 $rail"
    set gates {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "Vtrim$bit trim$bit 0 0"
        lappend gates trim$bit
    }
    lappend lines "Vhyst hyst 0 0" "Xdivider vdd 0 vtap $gates hyst brownout_divider"
    lappend lines ".control" "set num_threads=1"
    foreach {setting state} $settings {
        lassign $state code hyst
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) ? $rail : 0}]"
        }
        lappend lines "alter vhyst dc=[expr {$hyst ? $rail : 0}]" "op"
        foreach {name gate drain source} [switches $divider] {
            if {![on $gate $state]} {
                continue
            }
            set tag ${setting}_[string tolower $name]
            set d [expr {$drain eq "vss" ? 0 : "v(xdivider.$drain)"}]
            set s [expr {$source eq "vss" ? 0 : "v(xdivider.$source)"}]
            lappend lines "let vs_$tag = $s" "print vs_$tag"
            lappend lines "let ron_$tag = ($d - $s) / @n.xdivider.x[string tolower $name].nsg13_lv_nmos\[ids\]" "print ron_$tag"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Divider switches: name, gate, drain and source, from vss upward
proc gm_check::switches {divider} {
    set list {}
    set index 0
    foreach {segment count lower upper gate} [divider::segments $divider] {
        if {$gate ne ""} {
            lappend list M$index $gate $upper $lower
            incr index
        }
    }
    return $list
}

# On-resistance from the tables at a drain-source voltage near zero
proc gm_check::ron {corner width length vgs vsb} {
    return [expr {1.0 / ([gmid::conductance sg13_lv_nmos $corner $length $vgs $vsb] * $width)}]
}

# Rows of predicted against simulated figures; return the worst and the verdict
proc gm_check::judge {rows} {
    variable limit
    set worst -1.0
    set worst_row {}
    set judged {}
    foreach row $rows {
        lassign $row device corner rail quantity predicted simulated
        if {![string is double -strict $predicted] || ![string is double -strict $simulated] || $simulated == 0} {
            return -code error "$device at $corner, $rail V: $quantity cannot be compared ($predicted against $simulated)"
        }
        set difference [expr {($predicted - $simulated) / $simulated}]
        lappend judged [concat $row $difference]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set worst_row [concat $row $difference]
        }
    }
    if {![llength $rows]} {
        return -code error "no device was compared"
    }
    return [dict create rows $judged worst $worst worst_row $worst_row pass [expr {$worst <= $limit}]]
}

# Print the table and the verdict
proc gm_check::report {verdict left_out} {
    variable limit
    puts [format "%-14s %-6s %-5s %-6s %12s %12s %9s" device corner rail figure predicted simulated difference]
    foreach row [dict get $verdict rows] {
        lassign $row device corner rail quantity predicted simulated difference
        set flag [expr {abs($difference) > $limit ? "  FAIL" : ""}]
        puts [format "%-14s %-6s %-5.2f %-6s %12.5g %12.5g %+8.2f%%%s" $device $corner $rail $quantity \
            $predicted $simulated [expr {$difference * 100}] $flag]
    }
    foreach {device reason} $left_out {
        puts "left out: $device ($reason)"
    }
    lassign [dict get $verdict worst_row] device corner rail quantity predicted simulated difference
    set verdict_word [expr {[dict get $verdict pass] ? "PASS" : "FAIL"}]
    puts [format "check-gm: worst difference %+.2f %% (%s %s at %s, %.2f V); limit %.0f %%: %s" \
        [expr {$difference * 100}] $device $quantity $corner $rail [expr {$limit * 100}] $verdict_word]
}

# Whether a switch is on at a setting
proc gm_check::on {gate state} {
    lassign $state code hyst
    if {$gate eq "hyst"} {
        return $hyst
    }
    return [expr {($code >> [string range $gate 4 end]) & 1}]
}

# Figure of one run, failing with the deck's folder when ngspice printed none
proc gm_check::figure {figures name folder} {
    if {![dict exists $figures $name]} {
        return -code error "[file join $folder deck.sp]: ngspice printed no value for '$name'"
    }
    return [dict get $figures $name]
}

# Run the check on the netlisted comparator and divider
proc gm_check::run {target sizes fits comparator_netlist divider_netlist rundir} {
    variable corners
    variable settings
    set rail [dict get $target rail]
    set rail_low [dict get $target rail_low]
    set vref [dict get $target vref]
    set preamp_sizes [dict get $sizes preamp]
    set comparator [dict get $sizes comparator]
    set divider [dict get $sizes divider]

    # Simulate every corner and rail
    set comparator_folders {}
    set divider_folders {}
    set points {}
    foreach corner $corners {
        foreach level [list $rail_low $rail] {
            set tag ${corner}_[string map {. p} $level]
            set folder [file join $rundir comparator $tag]
            spice::prepare $folder [comparator_deck $corner $level $comparator_netlist $sizes $vref]
            lappend comparator_folders $folder
            set folder [file join $rundir divider $tag]
            spice::prepare $folder [divider_deck $corner $level $divider_netlist $divider]
            lappend divider_folders $folder
            lappend points $corner $level
        }
    }
    puts "check-gm: [expr {[llength $points] / 2}] operating points of each cell on [spice::jobs] cores"
    set comparator_results [spice::run $comparator_folders {gm_* id_* gds_* gds2_* node_*}]
    set divider_results [spice::run $divider_folders {vs_* ron_*}]

    set rows {}
    foreach {corner level} $points figures $comparator_results folder $comparator_folders \
            divider_figures $divider_results divider_folder $divider_folders {

        # Compare the transistors of the preamplifier
        set resistance [preamp::resistance $fits $corner [dict get $preamp_sizes resistor]]
        set predicted [preamp::operate $preamp_sizes $corner $level $resistance]
        foreach {name type width length multiplier drain gate source} [preamp::instances $preamp_sizes] {
            set tag [string tolower $name]
            set device [dict get $predicted devices $name]
            set gm [figure $figures gm_$tag $folder]
            set id [figure $figures id_$tag $folder]
            lappend rows [list $name $corner $level gm [dict get $device gm] $gm]
            lappend rows [list $name $corner $level gm/ID [dict get $device gm_id] [expr {$id > 0 ? $gm / $id : "none"}]]
        }

        # Compare each transmission gate at vref, its two devices in parallel, and each
        # auto-zero switch at its node
        set gate_w [dict get $comparator gate_w]
        set gate_ron [expr {1.0 / ($gate_w * [comparator::gate_conductance $corner $level $vref $gate_w])}]
        set zero_w [dict get $comparator zero_w]
        set gates [dict create]
        foreach {name type role prefix} [closing $level] {
            set gds [figure $figures ${prefix}_[string tolower $name] $folder]
            if {$role eq "gate"} {
                set key "[string range $name 0 end-1] (gate)"
                set sum [expr {[dict exists $gates $key] ? [dict get $gates $key] : 0.0}]
                dict set gates $key [expr {$sum + $gds}]
                continue
            }
            set node [figure $figures node_[string tolower $name] $folder]
            lappend rows [list $name $corner $level ron \
                [expr {1.0 / ($zero_w * [comparator::zero_conductance $corner $level $node $zero_w])}] \
                [expr {$gds > 0 ? 1.0 / $gds : "none"}]]
        }
        dict for {gate conductance} $gates {
            lappend rows [list $gate $corner $level ron $gate_ron [expr {$conductance > 0 ? 1.0 / $conductance : "none"}]]
        }

        # Compare each divider switch that is on by its on-resistance
        foreach {setting state} $settings {
            foreach {name gate drain source} [switches $divider] {
                if {![on $gate $state]} {
                    continue
                }
                set tag ${setting}_[string tolower $name]
                set vs [figure $divider_figures vs_$tag $divider_folder]
                set predicted_ron [ron $corner [dict get $divider switch_w] [dict get $divider switch_l] \
                    [expr {$level - $vs}] $vs]
                lappend rows [list "$name ($setting)" $corner $level ron $predicted_ron \
                    [figure $divider_figures ron_$tag $divider_folder]]
            }
        }
    }

    # List what carries no DC current
    set left_out {}
    foreach {setting state} $settings {
        foreach {name gate drain source} [switches $divider] {
            if {![on $gate $state]} {
                lappend left_out "divider $name ($setting)" "off, so it carries no DC current"
            }
        }
    }
    lappend left_out "RB1 to RB[dict get $preamp_sizes resistor segments]" "resistors, which have no gm"
    lappend left_out "latch [join [lmap {name type role drain gate source} [comparator::latch_instances] {set name}] {, }]" \
        "logic, held in reset with no DC current"
    lappend left_out "C1, C2, CC1, CC2" "capacitors, which have no gm"

    set verdict [judge $rows]
    report $verdict $left_out
    return [expr {![dict get $verdict pass]}]
}
