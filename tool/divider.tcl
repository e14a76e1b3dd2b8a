# Divider sizing

namespace eval divider {
    # Unit widths tried for matching and area, in metres
    variable widths {0.5e-6 0.75e-6 1.0e-6 1.5e-6 2.0e-6}

    # Probe lengths for the resistance fit, in metres
    variable probe_lengths {2.0e-6 6.0e-6}

    # Units per width in the mismatch run
    variable samples 64
    variable seed 11

    # Switch on-resistance as a share of one unit, and the largest finger
    variable ron_share 0.03
    variable finger_max 5.0e-6
    variable finger_grid 0.5e-6
    variable switch_l 0.13e-6
    variable probe_switch_w 5.0e-6

    # Share of the current budget that the worst corner may use
    variable current_share 0.9
}

# Unit counts from the divider equation
proc divider::counts {target} {
    dict with target {}
    set bits [expr {int(round(log($trim_codes) / log(2)))}]
    set default [expr {int($trim_codes) / 2}]
    set ratio [expr {$trip / $vref - 1.0}]

    # Size the bottom part for the step at the default code
    set bottom [expr {int(round($vref * $ratio / $trim_step))}]
    set top [expr {int(round($ratio * $bottom))}]

    # Size the hysteresis segment for the rising trip
    set shorted [expr {$vref * $top / ($hysteresis + $vref * $top / double($bottom))}]
    set hyst [expr {int(round($bottom - $shorted))}]
    if {$hyst < 1} {
        return -code error "hysteresis $hysteresis V needs less than one unit; raise it or the unit count"
    }

    # Binary trim segments below the hysteresis segment
    set trim {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend trim [expr {1 << $bit}]
    }
    set off [expr {int($trim_codes) - 1 - $default}]
    set fixed [expr {$bottom - $hyst - $off}]
    if {$fixed < 1} {
        return -code error "trim step $trim_step V leaves no fixed bottom part; the trim range is too wide"
    }
    return [dict create top $top fixed $fixed hyst $hyst trim $trim bits $bits \
        default $default codes [expr {int($trim_codes)}]]
}

# Bottom units in series at a code, with the hysteresis segment in
proc divider::bottom_units {counts code} {
    set units [expr {[dict get $counts fixed] + [dict get $counts hyst]}]
    set bit 0
    foreach weight [dict get $counts trim] {
        if {!(($code >> $bit) & 1)} {
            incr units $weight
        }
        incr bit
    }
    return $units
}

# Falling trip from unit counts alone
proc divider::trip_by_counts {target counts code} {
    set vref [dict get $target vref]
    set top [dict get $counts top]
    set bottom [bottom_units $counts $code]
    return [expr {$vref * ($top + $bottom) / double($bottom)}]
}

# Largest step of the trim at 3 sigma of unit mismatch, and its lower code
proc divider::worst_step {target counts sigma} {
    set worst 0.0
    set where 0
    for {set code 0} {$code < [dict get $counts codes] - 1} {incr code} {
        set next [expr {$code + 1}]
        set nominal [expr {[trip_by_counts $target $counts $next] - [trip_by_counts $target $counts $code]}]
        set toggled 0
        set bit 0
        foreach weight [dict get $counts trim] {
            if {(($code ^ $next) >> $bit) & 1} {
                incr toggled $weight
            }
            incr bit
        }
        set step [expr {$nominal * (1.0 + 3.0 * $sigma * sqrt($toggled))}]
        if {$step > $worst} {
            set worst $step
            set where $code
        }
    }
    return [list $worst $where]
}

# Deck of rhigh units, each fed by 1 uA
proc divider::unit_deck {title header units} {
    set lines [list "* $title" $header]
    set index 0
    foreach {name w l} $units {
        lappend lines "I$index 0 n$index 1u"
        lappend lines "XR$index n$index 0 0 rhigh w=$w l=$l m=1 b=0"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach {name w l} $units {
        lappend lines "let $name = v(n$index) / 1u" "print $name"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Deck of one switch at each of its biases, with an optional rhigh unit fed by 1 uA
proc divider::switch_deck {title header width nf biases rail {unit {}}} {
    set lines [list "* $title" $header "Vg g 0 $rail"]
    set index 0
    foreach {name source} $biases {
        lappend lines "Vs$index s$index 0 $source"
        lappend lines "Vd$index d$index s$index 1m"
        lappend lines "XM$index d$index g s$index 0 sg13_lv_nmos w=[um $width]u l=[um $divider::switch_l]u ng=$nf m=1"
        incr index
    }
    if {[llength $unit]} {
        lassign $unit w l
        lappend lines "IU 0 u0 1u" "XU u0 0 0 rhigh w=$w l=$l m=1 b=0"
    }
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach {name source} $biases {
        lappend lines "let $name = 1m / (-i(vd$index))" "print $name"
        incr index
    }
    if {[llength $unit]} {
        lappend lines "let unit = v(u0) / 1u" "print unit"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Round up to a grid
proc divider::ceil_grid {value grid} {
    return [expr {ceil($value / $grid - 1e-9) * $grid}]
}

# Segments from vss upward: name, units, lower and upper node, switch gate
proc divider::segments {divider} {
    set segments {}
    set lower vss
    set bit 0
    foreach weight [dict get $divider trim_units] {
        lappend segments trim$bit $weight $lower t[expr {$bit + 1}] trim$bit
        set lower t[expr {$bit + 1}]
        incr bit
    }
    lappend segments hyst [dict get $divider hyst_units] $lower h hyst
    lappend segments fixed [dict get $divider fixed_units] h vtap ""
    lappend segments top [dict get $divider top_units] vtap vdd ""
    return $segments
}

# Switch names and the units below each, lowest first
proc divider::switches {counts} {
    set list {}
    set below 0
    set bit 0
    foreach weight [dict get $counts trim] {
        lappend list trim$bit $below
        incr below $weight
        incr bit
    }
    lappend list hyst $below
    return $list
}

# Size the divider and predict its trip at every corner and code
proc divider::size {target rundir} {
    variable widths
    variable probe_lengths
    variable samples
    variable seed
    variable ron_share
    variable finger_max
    variable finger_grid
    variable probe_switch_w
    variable current_share

    dict with target {}
    set counts [counts $target]
    set top [dict get $counts top]
    set codes [dict get $counts codes]
    set highest [expr {$codes - 1}]

    # Find the least unit resistance that keeps the worst corner in budget
    set most_units [expr {$top + [bottom_units $counts $highest]}]
    set unit_least [expr {$rail / ($most_units * $current_share * $divider_current)}]

    # Fit unit resistance against length at every corner
    puts "divider: fitting rhigh units at [llength [corners::names]] corners"
    set units {}
    foreach w $widths {
        foreach l $probe_lengths {
            lappend units [format "r_%s_%s" [tag $w] [tag $l]] $w $l
        }
    }
    set folders {}
    foreach corner [corners::names] {
        set folder [file join $rundir unit_fit $corner]
        spice::prepare $folder [unit_deck "rhigh unit fit, $corner" [corners::header $corner] $units]
        lappend folders $folder
    }
    set fits [spice::run $folders {r_*}]

    # Choose each width's length for the budget
    set lengths [dict create]
    foreach w $widths {
        set need 0.0
        foreach figures $fits {
            lassign $probe_lengths l1 l2
            set r1 [dict get $figures [format "r_%s_%s" [tag $w] [tag $l1]]]
            set r2 [dict get $figures [format "r_%s_%s" [tag $w] [tag $l2]]]
            set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
            set l [expr {$l1 + ($unit_least - $r1) / $slope}]
            if {$l > $need} {
                set need $l
            }
        }
        dict set lengths $w [ceil_grid $need 0.01e-6]
    }

    # Measure unit mismatch of each width at tt_85
    puts "divider: unit mismatch, $samples samples per width"
    set units {}
    foreach w $widths {
        for {set i 0} {$i < $samples} {incr i} {
            lappend units [format "m_%s_%d" [tag $w] $i] $w [dict get $lengths $w]
        }
    }
    set folder [file join $rundir unit_mismatch]
    set header "[corners::header tt_85 1]\n.option seed=$seed"
    spice::prepare $folder [unit_deck "rhigh unit mismatch" $header $units]
    set mismatch [lindex [spice::run [list $folder] {m_*}] 0]

    # Pick the narrowest unit whose worst step fits the trip error
    set choices {}
    set chosen ""
    foreach w $widths {
        set values {}
        for {set i 0} {$i < $samples} {incr i} {
            lappend values [dict get $mismatch [format "m_%s_%d" [tag $w] $i]]
        }
        set sigma [relative_sigma $values]
        lassign [worst_step $target $counts $sigma] step where
        lappend choices [dict create w $w l [dict get $lengths $w] sigma $sigma \
            step_mv [format %.2f [expr {$step * 1e3}]]]
        if {$chosen eq "" && $step <= $trip_error} {
            set chosen $w
            set worst_code $where
        }
    }
    if {$chosen eq ""} {
        return -code error "no rhigh unit width keeps the worst trim step within trip_error $trip_error V"
    }
    set unit_w $chosen
    set unit_l [dict get $lengths $chosen]

    # Measure the chosen unit and a probe switch at every corner
    puts "divider: unit [um $unit_w] x [um $unit_l] um, probing switches"
    set rail_low [expr {$trip - $trip_error}]
    set total [expr {$top + [bottom_units $counts 0]}]
    set biases {}
    foreach {name below} [switches $counts] {
        lappend biases ron_$name [format %.4f [expr {$rail_low * $below / double($total)}]]
    }
    set folders {}
    foreach corner [corners::names] {
        set folder [file join $rundir switch_probe $corner]
        spice::prepare $folder [switch_deck "switch probe, $corner" [corners::header $corner] \
            $probe_switch_w 1 $biases $rail_low [list $unit_w $unit_l]]
        lappend folders $folder
    }
    set probes [spice::run $folders {ron_* unit}]

    # Choose the switch width for the on-resistance share
    set need 0.0
    foreach figures $probes {
        set unit [dict get $figures unit]
        foreach {name source} $biases {
            set width [expr {[dict get $figures $name] * $probe_switch_w / ($ron_share * $unit)}]
            if {$width > $need} {
                set need $width
            }
        }
    }
    set nf [expr {int(ceil($need / $finger_max - 1e-9))}]
    set finger [ceil_grid [expr {$need / $nf}] $finger_grid]
    set switch_w [expr {$nf * $finger}]

    # Measure the chosen switch at every corner
    puts "divider: switch W [um $switch_w] um in $nf fingers, final corner runs"
    set folders {}
    foreach corner [corners::names] {
        set folder [file join $rundir switch_final $corner]
        spice::prepare $folder [switch_deck "switch on-resistance, $corner" [corners::header $corner] \
            $switch_w $nf $biases $rail_low]
        lappend folders $folder
    }
    set finals [spice::run $folders {ron_*}]

    # Predict trips, steps and current at every corner
    set prediction [dict create]
    foreach corner [corners::names] probe $probes final $finals {
        set unit [dict get $probe unit]
        set ron [dict create]
        foreach {name source} $biases {
            dict set ron [string range $name 4 end] [dict get $final $name]
        }
        dict set prediction $corner unit $unit
        dict set prediction $corner ron $ron
        for {set code 0} {$code < $codes} {incr code} {
            dict set prediction $corner code $code [predict $target $counts $unit $ron $code]
        }
        set bottom [dict get $prediction $corner code [dict get $counts default] bottom]
        dict set prediction $corner current [expr {$rail / ($top * $unit + $bottom)}]
    }

    set sizes [dict create unit_w $unit_w unit_l $unit_l unit_b 0 \
        top_units $top fixed_units [dict get $counts fixed] hyst_units [dict get $counts hyst] \
        trim_units [dict get $counts trim] default_code [dict get $counts default] \
        switch_w $switch_w switch_l $divider::switch_l switch_nf $nf]
    return [dict create sizes $sizes counts $counts choices $choices prediction $prediction \
        unit_least $unit_least rail_low $rail_low worst_code $worst_code]
}

# Falling and rising trip and local step at one code
proc divider::predict {target counts unit ron code} {
    set vref [dict get $target vref]
    set upper [expr {[dict get $counts top] * $unit}]
    set bottom [expr {[bottom_units $counts $code] * $unit}]
    set bit 0
    foreach weight [dict get $counts trim] {
        if {($code >> $bit) & 1} {
            set bottom [expr {$bottom + [dict get $ron trim$bit]}]
        }
        incr bit
    }
    set shorted [expr {$bottom - [dict get $counts hyst] * $unit + [dict get $ron hyst]}]
    set fall [expr {$vref * ($upper + $bottom) / $bottom}]
    set rise [expr {$vref * ($upper + $shorted) / $shorted}]
    set step [expr {$vref * $upper * $unit / ($bottom * $bottom)}]
    return [dict create fall $fall rise $rise step $step bottom $bottom]
}

# Relative standard deviation of a list
proc divider::relative_sigma {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($square / ($count - 1)) / $mean}]
}

# Metres to micrometres, as printed in decks
proc divider::um {value} {
    set text [format %.3f [expr {$value * 1e6}]]
    return [string trimright [string trimright $text 0] .]
}

# Micrometres as part of a vector name
proc divider::tag {value} {
    return [string map {. p} [um $value]]
}
