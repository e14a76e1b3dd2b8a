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

# Net of each preamplifier port with every input tied to its own side's output
proc gm_check::tied {port} {
    switch -regexp -matchvar match -- $port {
        {^vdd$} {return vdd}
        {^vss$} {return 0}
        {^in([0-9]+)p$} - {^out([0-9]+)n$} {return side[lindex $match 1]p}
        {^in([0-9]+)n$} - {^out([0-9]+)p$} {return side[lindex $match 1]n}
    }
    return -code error "unknown preamplifier port '$port'"
}

# Operating-point deck of the preamplifier
proc gm_check::preamp_deck {corner rail netlist sizes} {
    set nets {}
    foreach port [ports $netlist brownout_preamp] {
        lappend nets [tied $port]
    }
    set lines [list "* gm agreement, brownout_preamp, $corner, $rail V" [corners::header $corner]]
    lappend lines ".include $netlist" "Vdd vdd 0 $rail" "Xpreamp $nets brownout_preamp"
    lappend lines ".control" "set num_threads=1" "op"
    foreach {name type width length multiplier drain gate source} [preamp::instances $sizes] {
        set device "@n.xpreamp.x[string tolower $name].n[preamp::model $type]"
        set tag [string tolower $name]
        lappend lines "let gm_$tag = $device\[gm\]" "print gm_$tag"
        lappend lines "let id_$tag = abs($device\[ids\])" "print id_$tag"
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
    lassign $gmid::drains v1 v2
    set i1 [dict get [gmid::lookup sg13_lv_nmos $corner $length $v1 $vsb vgs $vgs] id_w]
    set i2 [dict get [gmid::lookup sg13_lv_nmos $corner $length $v2 $vsb vgs $vgs] id_w]

    # Fit id = g0 vds - a vds^2 through the two lowest points, and take 1 / g0
    set g0 [expr {($i1 * $v2 * $v2 - $i2 * $v1 * $v1) / ($v1 * $v2 * ($v2 - $v1))}]
    return [expr {1.0 / ($g0 * $width)}]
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

# Run the check on the netlisted preamplifier and divider
proc gm_check::run {target sizes fits preamp_netlist divider_netlist rundir} {
    variable corners
    variable settings
    set rail [dict get $target rail]
    set rail_low [dict get $target rail_low]
    set preamp_sizes [dict get $sizes preamp]
    set divider [dict get $sizes divider]

    # Simulate every corner and rail
    set preamp_folders {}
    set divider_folders {}
    set points {}
    foreach corner $corners {
        foreach level [list $rail_low $rail] {
            set tag ${corner}_[string map {. p} $level]
            set folder [file join $rundir preamp $tag]
            spice::prepare $folder [preamp_deck $corner $level $preamp_netlist $preamp_sizes]
            lappend preamp_folders $folder
            set folder [file join $rundir divider $tag]
            spice::prepare $folder [divider_deck $corner $level $divider_netlist $divider]
            lappend divider_folders $folder
            lappend points $corner $level
        }
    }
    puts "check-gm: [expr {[llength $points] / 2}] operating points of each cell on [spice::jobs] cores"
    set preamp_results [spice::run $preamp_folders {gm_* id_*}]
    set divider_results [spice::run $divider_folders {vs_* ron_*}]

    # Compare the transistors of the preamplifier
    set rows {}
    foreach {corner level} $points preamp_figures $preamp_results preamp_folder $preamp_folders \
            divider_figures $divider_results divider_folder $divider_folders {
        set resistance [preamp::resistance $fits $corner [dict get $preamp_sizes resistor]]
        set predicted [preamp::operate $preamp_sizes $corner $level $resistance]
        foreach {name type width length multiplier drain gate source} [preamp::instances $preamp_sizes] {
            set tag [string tolower $name]
            set device [dict get $predicted devices $name]
            set gm [figure $preamp_figures gm_$tag $preamp_folder]
            set id [figure $preamp_figures id_$tag $preamp_folder]
            lappend rows [list $name $corner $level gm [dict get $device gm] $gm]
            lappend rows [list $name $corner $level gm/ID [dict get $device gm_id] [expr {$id > 0 ? $gm / $id : "none"}]]
        }

        # Compare each switch that is on by its on-resistance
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

    set verdict [judge $rows]
    report $verdict $left_out
    return [expr {![dict get $verdict pass]}]
}
