# gm/ID tables

namespace eval gmid {
    variable devices {sg13_lv_nmos sg13_lv_pmos}

    # Sweep grid, in metres and volts
    variable width 5e-6
    variable lengths {0.13e-6 0.18e-6 0.26e-6 0.5e-6 1e-6 2e-6 4e-6}
    variable drains {0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2}
    variable bulks {0 0.2 0.4 0.6 0.8}
    variable gate_top 1.2
    variable gate_points 121

    # PMOS bulk rail, high enough to keep every node at or above ground
    variable pmos_rail 2.0

    variable quantities {ids gm gds cgg cgsol cgdol cgd vth}
    variable columns {l vds vsb vgs id_w gm_id gm_gds ft cgg_w vth cgd_w}
    variable values {id_w gm_id gm_gds ft cgg_w vth cgd_w}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable folder [file normalize [file join [file dirname [info script]] .. .. build tables]]
    variable cache [dict create]

    # Switch tables: narrower fingers at the shortest lengths and the lowest drain voltages,
    # because the kit's narrow-width effects move a switch's on-resistance by tens of percent
    variable switch_widths {0.15e-6 0.3e-6 0.5e-6 1e-6 2e-6}
    variable switch_lengths {0.13e-6 0.18e-6}
    variable switch_drains {0.025 0.05}
}

# Grid of the main table, or of the switch table of one width
proc gmid::grid {{switch_width ""}} {
    variable width
    variable lengths
    variable drains
    variable switch_lengths
    variable switch_drains
    if {$switch_width eq ""} {
        return [dict create width $width lengths $lengths drains $drains]
    }
    return [dict create width $switch_width lengths $switch_lengths drains $switch_drains]
}

# Gate voltages of the sweep
proc gmid::gates {} {
    variable gate_top
    variable gate_points
    set gates {}
    for {set i 0} {$i < $gate_points} {incr i} {
        lappend gates [expr {$gate_top * $i / ($gate_points - 1)}]
    }
    return $gates
}

# Transconductance of a row at a drain current
proc gmid::gm {row id} {
    return [expr {[dict get $row gm_id] * $id}]
}

# Channel conductance per width at a drain-source voltage near zero, of a finger as wide as
# the main table's or, given its width, of a switch between the switch tables' widths
proc gmid::conductance {device corner l vgs vsb {finger ""}} {
    variable width
    variable switch_widths
    if {$finger eq "" || $finger >= $width} {
        return [fitted_conductance $device $corner $l $vgs $vsb ""]
    }

    # Interpolate linearly in width between the neighbouring tables
    set widths [concat $switch_widths $width]
    lassign [bracket width $widths $finger] i t
    set low [lindex $widths $i]
    set high [lindex $widths [expr {$i + 1}]]
    set g_low [fitted_conductance $device $corner $l $vgs $vsb $low]
    set g_high [fitted_conductance $device $corner $l $vgs $vsb [expr {$high < $width ? $high : ""}]]
    return [expr {(1.0 - $t) * $g_low + $t * $g_high}]
}

# Conductance per width of one table, fitting id = g0 vds - a vds^2 through its two lowest drain voltages
proc gmid::fitted_conductance {device corner l vgs vsb switch_width} {
    lassign [dict get [grid $switch_width] drains] v1 v2
    set i1 [dict get [lookup $device $corner $l $v1 $vsb vgs $vgs $switch_width] id_w]
    set i2 [dict get [lookup $device $corner $l $v2 $vsb vgs $vgs $switch_width] id_w]
    return [expr {($i1 * $v2 * $v2 - $i2 * $v1 * $v1) / ($v1 * $v2 * ($v2 - $v1))}]
}

# Saved vectors of one device, one list per instance
proc gmid::vectors {device {switch_width ""}} {
    variable bulks
    variable quantities
    set grid [grid $switch_width]
    dict with grid {}
    set count [expr {[llength $lengths] * [llength $drains] * [llength $bulks]}]
    set vectors {}
    for {set i 0} {$i < $count} {incr i} {
        lappend vectors [lmap quantity $quantities {string cat "@n.xm$i.n$device" "\[$quantity\]"}]
    }
    return $vectors
}

# Table path of a device and corner
proc gmid::path {device corner {switch_width ""}} {
    variable folder
    if {$switch_width eq ""} {
        return [file join $folder $device $corner.tbl]
    }
    return [file join $folder $device [format "%s_w%g.tbl" $corner [expr {$switch_width * 1e6}]]]
}

# Sweep deck of every L, VDS and VSB instance of one device
proc gmid::deck {device corner {switch_width ""}} {
    variable bulks
    variable gate_top
    variable gate_points
    variable pmos_rail
    set grid [grid $switch_width]
    dict with grid {}

    set nmos [expr {$device eq "sg13_lv_nmos"}]
    set lines [list "* gm/ID table, $device, $corner" [corners::header $corner] "Vsweep sweep 0 0"]

    # Place one source and gate node per bulk bias
    set k 0
    foreach vsb $bulks {
        if {$nmos} {
            lappend lines "Vs$k s$k 0 [format %g $vsb]" "Eg$k g$k s$k sweep 0 1"
        } else {
            lappend lines "Vs$k s$k 0 [format %g [expr {$pmos_rail - $vsb}]]" "Eg$k g$k s$k sweep 0 -1"
        }
        incr k
    }
    if {!$nmos} {
        lappend lines "Vrail rail 0 [format %g $pmos_rail]"
    }

    # Place the instances, length outermost
    set i 0
    foreach l $lengths {
        foreach vds $drains {
            set k 0
            foreach vsb $bulks {
                set size "w=[format %g [expr {$width * 1e6}]]u l=[format %g [expr {$l * 1e6}]]u ng=1 m=1"
                if {$nmos} {
                    lappend lines "Vd$i d$i s$k [format %g $vds]" "XM$i d$i g$k s$k 0 $device $size"
                } else {
                    lappend lines "Vd$i s$k d$i [format %g $vds]" "XM$i d$i g$k s$k rail $device $size"
                }
                incr i
                incr k
            }
        }
    }

    # Save a few vectors per line, because ngspice refuses a long save command
    set step [format %g [expr {$gate_top / ($gate_points - 1)}]]
    set vectors [vectors $device $switch_width]
    lappend lines ".control" "set num_threads=1"
    foreach names $vectors {
        lappend lines "save [join $names]"
    }
    lappend lines "dc vsweep 0 [format %g $gate_top] $step" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata table.dat [join [concat {*}$vectors]]" ".endc" ".end"
    return [join $lines "\n"]
}

# Read the wrdata file of a run into table rows
proc gmid::collect {folder device {switch_width ""}} {
    variable quantities
    set width [dict get [grid $switch_width] width]

    set deck [file join $folder deck.sp]
    set path [file join $folder table.dat]
    if {![file readable $path]} {
        return -code error "$deck: ngspice wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    set header [lindex $lines 0]
    set data [lrange $lines 1 end]

    # Check the header, the row count and the characters of the numbers
    set names [concat {*}[vectors $device $switch_width]]
    set count [expr {[llength $names] / [llength $quantities]}]
    set expected [expr {1 + [llength $names]}]
    if {[lrange $header 1 end] ne $names} {
        return -code error "$deck: $path does not name the saved vectors in order"
    }
    set gates [gates]
    if {[llength $data] != [llength $gates]} {
        return -code error "$deck: $path has [llength $data] rows, expected [llength $gates]"
    }
    if {[regexp {[^-+.0-9eE \t\n]} [join $data "\n"]]} {
        return -code error "$deck: $path holds a value that is not a finite number"
    }

    # Turn each instance and gate voltage into one row per unit width
    set pi [expr {acos(-1.0)}]
    set curves [lrepeat $count {}]
    foreach line $data vgs $gates {
        if {[llength $line] != $expected} {
            return -code error "$deck: $path has a row of [llength $line] columns, expected $expected"
        }
        if {abs([lindex $line 0] - $vgs) > 1e-6} {
            return -code error "$deck: $path has sweep point [lindex $line 0], expected $vgs"
        }
        set c 0
        foreach {ids gm gds cgg cgsol cgdol cgd vth} [lrange $line 1 end] {
            set ids [expr {abs($ids)}]
            set gm [expr {abs($gm)}]
            if {$ids <= 0.0 || $gds == 0.0} {
                return -code error "$deck: instance XM$c has no drain current or no gds at vgs $vgs"
            }
            set total [expr {$cgg + $cgsol + $cgdol}]
            lset curves $c end+1 [list $vgs [expr {$ids / $width}] [expr {$gm / $ids}] \
                [expr {$gm / abs($gds)}] [expr {$gm / (2.0 * $pi * $total)}] \
                [expr {$total / $width}] [expr {abs($vth)}] [expr {($cgd + $cgdol) / $width}]]
            incr c
        }
    }

    # Check that every drain current rises with the gate, which a lost save would break
    set c 0
    foreach curve $curves {
        if {[lindex $curve end 1] <= [lindex $curve 0 1]} {
            return -code error "$deck: drain current of XM$c does not rise with vgs"
        }
        incr c
    }
    return $curves
}

# Write one table file
proc gmid::write_table {path device corner curves {switch_width ""}} {
    variable bulks
    variable columns
    set grid [grid $switch_width]
    dict with grid {}

    set gates [gates]
    set lines [list "gmid-table 1" "device $device" "corner $corner" "width [format %g $width]"]
    lappend lines "l [lmap value $lengths {format %g $value}]"
    lappend lines "vds [lmap value $drains {format %g $value}]"
    lappend lines "vsb [lmap value $bulks {format %g $value}]"
    lappend lines "vgs [lmap value $gates {format %g $value}]"
    lappend lines "columns $columns"
    lappend lines "rows [expr {[llength $curves] * [llength $gates]}]"
    set c 0
    foreach l $lengths {
        foreach vds $drains {
            foreach vsb $bulks {
                foreach row [lindex $curves $c] {
                    lappend lines [format "%g %g %g %g %.7g %.7g %.7g %.7g %.7g %.7g %.7g" \
                        $l $vds $vsb {*}$row]
                }
                incr c
            }
        }
    }
    lappend lines "end"
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $path.tmp $path
}

# Build every table, as many runs at once as spice::jobs allows
proc gmid::build {rundir} {
    variable devices
    variable switch_widths
    set start [clock milliseconds]

    # One run for each device and corner, and one for each switch width, the long runs first
    # so that each batch holds runs of one length
    set runs {}
    foreach switch_width [concat [list ""] $switch_widths] {
        foreach corner [corners::table_names] {
            foreach device $devices {
                set name [expr {$switch_width eq "" ? $corner : [format "%s_w%g" $corner [expr {$switch_width * 1e6}]]}]
                set folder [file join $rundir $device $name]
                spice::prepare $folder [deck $device $corner $switch_width]
                file delete -force [file join $folder table.dat]
                lappend runs [list $device $corner $switch_width $folder]
            }
        }
    }

    set total [llength $runs]
    set jobs [spice::jobs]
    puts "tables: $total runs, $jobs at once"
    set done 0
    for {set first 0} {$first < $total} {incr first $jobs} {
        set batch [lrange $runs $first [expr {$first + $jobs - 1}]]
        spice::run [lmap run $batch {lindex $run 3}] {}
        foreach run $batch {
            lassign $run device corner switch_width folder
            write_table [path $device $corner $switch_width] $device $corner \
                [collect $folder $device $switch_width] $switch_width
            incr done
            puts "tables: $device $corner [expr {$switch_width eq "" ? "" : [format "w %g um" [expr {$switch_width * 1e6}]]}],\
                $done of $total runs done"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "tables: built %d tables in %.1f s" $total $seconds]
}

# Read a table file, failing with its path on any damage
proc gmid::load_table {path} {
    variable columns
    variable number
    if {![file readable $path]} {
        return -code error "$path: table not found; run 'tclsh tool/sizer.tcl tables' first"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Read the header lines in their fixed order
    set table [dict create path $path]
    set keys {format device corner width l vds vsb vgs columns rows}
    foreach key $keys line [lrange $lines 0 [expr {[llength $keys] - 1}]] {
        set word [lindex [split $line] 0]
        set rest [lrange [split $line] 1 end]
        if {$key eq "format"} {
            if {$line ne "gmid-table 1"} {
                return -code error "$path: not a gm/ID table (first line '$line')"
            }
            continue
        }
        if {$word ne $key || ![llength $rest]} {
            return -code error "$path: header line '$key' missing"
        }
        dict set table $key $rest
    }
    if {[dict get $table columns] ne $columns} {
        return -code error "$path: columns are '[dict get $table columns]', expected '$columns'"
    }
    foreach key {width l vds vsb vgs rows} {
        foreach value [dict get $table $key] {
            if {![regexp "^${number}\$" $value]} {
                return -code error "$path: header '$key' holds '$value', which is not a number"
            }
        }
    }
    dict set table device [lindex [dict get $table device] 0]
    dict set table corner [lindex [dict get $table corner] 0]

    # Check the row count and the end marker
    set counts [lmap axis {l vds vsb vgs} {llength [dict get $table $axis]}]
    set need 1
    foreach count $counts {
        set need [expr {$need * $count}]
    }
    set rows [dict get $table rows]
    if {$rows != $need} {
        return -code error "$path: $rows rows declared, the axes need $need"
    }
    set body [lrange $lines [llength $keys] end]
    if {[lindex $body end] ne "end"} {
        return -code error "$path: truncated, no end marker"
    }
    set body [lrange $body 0 end-1]
    if {[llength $body] != $rows} {
        return -code error "$path: truncated, [llength $body] of $rows rows"
    }

    # Read the rows into one curve per L, VDS and VSB
    set pattern "^${number}(?:\\s+${number}){10}\$"
    lassign $counts nl nvds nvsb nvgs
    set curves {}
    set curve {}
    set index 0
    foreach line $body {
        if {![regexp $pattern $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 11} {
                return -code error "$path: row [expr {$index + 1}] has [llength $fields] columns, expected 11"
            }
            set bad [lsearch -inline -not -regexp $fields "^$number\$"]
            return -code error "$path: row [expr {$index + 1}] holds '$bad', which is not a number"
        }
        set gate [expr {$index % $nvgs}]
        set c [expr {$index / $nvgs}]
        set axes [list [lindex [dict get $table l] [expr {$c / ($nvds * $nvsb)}]] \
            [lindex [dict get $table vds] [expr {($c / $nvsb) % $nvds}]] \
            [lindex [dict get $table vsb] [expr {$c % $nvsb}]] [lindex [dict get $table vgs] $gate]]
        foreach value [lrange $line 0 3] grid $axes {
            if {abs($value - $grid) > 1e-9 * (abs($grid) + 1e-6)} {
                return -code error "$path: row [expr {$index + 1}] is off the grid ($value, expected $grid)"
            }
        }
        lappend curve [lrange $line 4 end]
        if {$gate == $nvgs - 1} {
            lappend curves $curve
            set curve {}
        }
        incr index
    }
    dict set table curves $curves
    return $table
}

# Table of a device and corner, read once per process
proc gmid::table {device corner {switch_width ""}} {
    variable devices
    variable cache
    if {$device ni $devices} {
        return -code error "unknown device '$device' (known: [join $devices {, }])"
    }
    if {$corner ni [corners::table_names]} {
        return -code error "unknown corner '$corner' (known: [join [corners::table_names] {, }])"
    }
    set path [path $device $corner $switch_width]
    if {![dict exists $cache $path]} {
        set table [load_table $path]
        if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
            return -code error "$path: holds [dict get $table device] [dict get $table corner]"
        }
        set width [dict get [grid $switch_width] width]
        if {abs([lindex [dict get $table width] 0] - $width) > 1e-6 * $width} {
            return -code error [format "%s: swept at a width of %g m, expected %g m" $path [lindex [dict get $table width] 0] $width]
        }
        dict set cache $path $table
    }
    return [dict get $cache $path]
}

# Lower grid index and fraction of a value on an axis, never outside it
proc gmid::bracket {name axis value} {
    variable number
    if {![regexp "^${number}\$" $value]} {
        return -code error "$name '$value' is not a number"
    }
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        return -code error "$name = $value is outside the table range $low to $high"
    }
    set last [expr {[llength $axis] - 2}]
    set i 0
    while {$i < $last && $value > [lindex $axis [expr {$i + 1}]]} {
        incr i
    }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i + 1}]]
    set fraction [expr {min(1.0, max(0.0, ($value - $a) / double($b - $a)))}]
    return [list $i $fraction]
}

# Row of one curve at a gate voltage
proc gmid::at_vgs {table curve vgs} {
    lassign [bracket vgs [dict get $table vgs] $vgs] i t
    set row [blend [lindex $curve $i] [lindex $curve [expr {$i + 1}]] $t]
    return [linsert $row 0 $vgs]
}

# Row of one curve at a gm/ID on the branch above its peak
proc gmid::at_gmid {table curve value where} {
    set gates [dict get $table vgs]
    set peak 0
    set i 0
    foreach row $curve {
        if {[lindex $row 1] > [lindex $curve $peak 1]} {
            set peak $i
        }
        incr i
    }
    set highest [lindex $curve $peak 1]
    if {$value > $highest} {
        return -code error "gmid = $value is above the highest gm/ID [format %.4g $highest] of the curve at $where"
    }
    set last [expr {[llength $curve] - 1}]
    for {set i $peak} {$i < $last} {incr i} {
        set upper [lindex $curve $i 1]
        set lower [lindex $curve [expr {$i + 1}] 1]
        if {$value <= $upper && $value >= $lower} {
            set t [expr {$upper == $lower ? 0.0 : ($upper - $value) / ($upper - $lower)}]
            set vgs [expr {[lindex $gates $i] + $t * ([lindex $gates [expr {$i + 1}]] - [lindex $gates $i])}]
            set row [blend [lindex $curve $i] [lindex $curve [expr {$i + 1}]] $t]
            return [linsert $row 0 $vgs]
        }
    }
    set lowest [lindex $curve $last 1]
    return -code error "gmid = $value is below the lowest gm/ID [format %.4g $lowest] of the curve at $where"
}

# Linear blend of two rows
proc gmid::blend {first second t} {
    return [lmap a $first b $second {expr {$a + $t * ($b - $a)}}]
}

# Row at a bias, by gate voltage or by gm/ID
proc gmid::lookup {device corner l vds vsb by value {switch_width ""}} {
    variable values
    variable number
    if {$by ni {vgs gmid}} {
        return -code error "lookup by '$by', expected vgs or gmid"
    }
    set table [table $device $corner $switch_width]
    set nvds [llength [dict get $table vds]]
    set nvsb [llength [dict get $table vsb]]
    set brackets [list [bracket l [dict get $table l] $l] [bracket vds [dict get $table vds] $vds] \
        [bracket vsb [dict get $table vsb] $vsb]]
    if {$by eq "gmid"} {
        if {![regexp "^${number}\$" $value]} {
            return -code error "gmid '$value' is not a number"
        }
    }

    # Blend the eight neighbouring curves, skipping those of zero weight
    lassign $brackets lb vb sb
    set sum {}
    foreach dl {0 1} {
        foreach dv {0 1} {
            foreach ds {0 1} {
                set weight 1.0
                foreach bracket $brackets step [list $dl $dv $ds] {
                    set t [lindex $bracket 1]
                    set weight [expr {$weight * ($step ? $t : 1.0 - $t)}]
                }
                if {$weight == 0.0} {
                    continue
                }
                set il [expr {[lindex $lb 0] + $dl}]
                set iv [expr {[lindex $vb 0] + $dv}]
                set is [expr {[lindex $sb 0] + $ds}]
                set curve [lindex [dict get $table curves] [expr {($il * $nvds + $iv) * $nvsb + $is}]]
                if {$by eq "vgs"} {
                    set row [at_vgs $table $curve $value]
                } else {
                    set where "l [lindex [dict get $table l] $il], vds [lindex [dict get $table vds] $iv],\
                        vsb [lindex [dict get $table vsb] $is]"
                    set row [at_gmid $table $curve $value $where]
                }
                if {![llength $sum]} {
                    set sum [lrepeat [llength $row] 0.0]
                }
                set sum [lmap total $sum item $row {expr {$total + $weight * $item}}]
            }
        }
    }
    set result [dict create]
    foreach name [concat vgs $values] item $sum {
        dict set result $name $item
    }
    return $result
}

# Table row against a direct operating point at another width
proc gmid::compare_op {rundir {width 10e-6} {fingers 1} {corner tt_27} {l 0.5e-6} {vgs 0.6} {vds 0.6} {vsb 0}} {
    set device sg13_lv_nmos
    set row [lookup $device $corner $l $vds $vsb vgs $vgs]

    # Simulate one instance at the bias
    set lines [list "* gm/ID table check, $device, $corner" [corners::header $corner]]
    lappend lines "Vs s 0 [format %g $vsb]" "Vg g s [format %g $vgs]" "Vd d s [format %g $vds]"
    lappend lines "XM1 d g s 0 $device w=[format %g [expr {$width * 1e6}]]u l=[format %g [expr {$l * 1e6}]]u\
        ng=$fingers m=1"
    lappend lines ".control" "set num_threads=1" "op"
    set names {ids gm gds cgg cgsol cgdol}
    foreach name $names {
        lappend lines "let sim_$name = @n.xm1.n$device\[$name\]" "print sim_$name"
    }
    lappend lines ".endc" ".end"
    set folder [file join $rundir compare_op [format %gu_ng%d [expr {$width * 1e6}] $fingers]]
    spice::prepare $folder [join $lines "\n"]
    set sim [lindex [spice::run [list $folder] [lmap name $names {string cat sim_ $name}]] 0]

    # Compare per unit width
    dict with sim {}
    set id_w [dict get $row id_w]
    set gm_w [gm $row $id_w]
    set table [dict create id_w $id_w gm_w $gm_w gds_w [expr {$gm_w / [dict get $row gm_gds]}] \
        cgg_w [dict get $row cgg_w]]
    set simulated [dict create id_w [expr {$sim_ids / $width}] gm_w [expr {$sim_gm / $width}] \
        gds_w [expr {$sim_gds / $width}] cgg_w [expr {($sim_cgg + $sim_cgsol + $sim_cgdol) / $width}]]
    set difference [dict create]
    set worst 0.0
    foreach name [dict keys $table] {
        set relative [expr {[dict get $table $name] / [dict get $simulated $name] - 1.0}]
        dict set difference $name $relative
        set worst [expr {max($worst, abs($relative))}]
    }
    return [dict create device $device corner $corner l $l vgs $vgs vds $vds vsb $vsb width $width fingers $fingers \
        table $table simulated $simulated difference $difference worst $worst]
}

# Peak gm/ID of a curve against its weak-inversion slope
proc gmid::weak_inversion {{corner tt_27} {l 1e-6} {vds 0.6} {vsb 0}} {
    set device sg13_lv_nmos
    set table [table $device $corner]
    set kelvin [expr {[dict get [corners::get $corner] temp] + 273.15}]
    set ut [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]

    # Take the grid curve and its peak gm/ID
    set rows {}
    set peak 0.0
    foreach vgs [dict get $table vgs] {
        set row [lookup $device $corner $l $vds $vsb vgs $vgs]
        lappend rows $row
        set peak [expr {max($peak, [dict get $row gm_id])}]
    }

    # Fit ln(id) against vgs from 0 V to 100 mV below threshold
    set vth [dict get [lindex $rows 0] vth]
    set points {}
    foreach row $rows {
        if {[dict get $row vgs] <= $vth - 0.1} {
            lappend points [dict get $row vgs] [expr {log([dict get $row id_w])}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 5} {
        return -code error "weak inversion: only $count points below vth - 0.1 V"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set n [expr {1.0 / ($ut * $slope)}]
    set inverse [expr {1.0 / ($n * $ut)}]
    return [dict create corner $corner l $l vds $vds vsb $vsb vth $vth points $count n $n ut $ut \
        peak_gm_id $peak inverse_n_ut $inverse difference [expr {$peak / $inverse - 1.0}]]
}
