# gm/ID table and lookup tests

source [file join [file dirname [info script]] harness.tcl]
set device sg13_lv_nmos
set path [gmid::path $device tt_27]
set scratch [file join $root build test_gmid]
file delete -force $scratch
file mkdir $scratch

# Curve of the table file at grid values of l, vds and vsb
proc grid_curve {table l vds vsb} {
    set indices [lmap axis {l vds vsb} value [list $l $vds $vsb] {
        lsearch -exact -real [dict get $table $axis] $value
    }]
    lassign $indices il iv is
    set nvds [llength [dict get $table vds]]
    set nvsb [llength [dict get $table vsb]]
    return [lindex [dict get $table curves] [expr {($il * $nvds + $iv) * $nvsb + $is}]]
}

# Row of the table file at grid values of l, vds, vsb and vgs
proc grid_row {table l vds vsb vgs} {
    set row [lindex [grid_curve $table $l $vds $vsb] [lsearch -exact -real [dict get $table vgs] $vgs]]
    set pairs {}
    foreach name $gmid::values value $row {
        lappend pairs $name $value
    }
    return $pairs
}

# Whether two rows agree within a relative tolerance
proc same_row {first second tolerance} {
    foreach name $gmid::values {
        set a [dict get $first $name]
        set b [dict get $second $name]
        if {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
            return "$name $a $b"
        }
    }
    return same
}

puts "gmid: reading $path"
expect "table reads back" {
    set table [gmid::load_table $path]
    list [dict get $table device] [dict get $table corner] [llength [dict get $table curves]]
} {sg13_lv_nmos tt_27 315}

puts "gmid: lookups on and between grid points"
expect "grid point equals the table row" {
    same_row [gmid::lookup $device tt_27 0.5e-6 0.6 0.2 vgs 0.6] [grid_row $table 0.5e-6 0.6 0.2 0.6] 1e-9
} same
expect "lookup by gm/ID at a grid point returns its vgs" {
    set gm_id [dict get [grid_row $table 0.5e-6 0.6 0 0.6] gm_id]
    format %.6f [dict get [gmid::lookup $device tt_27 0.5e-6 0.6 0 gmid $gm_id] vgs]
} 0.600000
expect "l between 0.5u and 1u lies between the neighbours" {
    set short [grid_row $table 0.5e-6 0.6 0 0.6]
    set long [grid_row $table 1e-6 0.6 0 0.6]
    set middle [gmid::lookup $device tt_27 0.7e-6 0.6 0 vgs 0.6]
    lmap name {id_w gm_id} {
        set low [expr {min([dict get $short $name], [dict get $long $name])}]
        set high [expr {max([dict get $short $name], [dict get $long $name])}]
        expr {[dict get $middle $name] > $low && [dict get $middle $name] < $high}
    }
} {1 1}
expect "gm is gm/ID times the drain current, as ft times 2 pi cgg" {
    set row [grid_row $table 0.13e-6 1.2 0 1.2]
    set gm [gmid::gm $row [dict get $row id_w]]
    set expected [expr {2.0 * acos(-1.0) * [dict get $row ft] * [dict get $row cgg_w]}]
    expr {abs($gm / $expected - 1.0) < 1e-5}
} 1

puts "gmid: every axis stops just outside its range"
expect "l above 4u" {gmid::lookup $device tt_27 4.01e-6 0.6 0 vgs 0.6} "error: l = 4.01e-6 is outside the table range*"
expect "vds below the lowest" {gmid::lookup $device tt_27 0.5e-6 0.02 0 vgs 0.6} "error: vds = 0.02 is outside the table range*"
expect "vsb above 0.8" {gmid::lookup $device tt_27 0.5e-6 0.6 0.81 vgs 0.6} "error: vsb = 0.81 is outside the table range*"
expect "vgs above 1.2" {gmid::lookup $device tt_27 0.5e-6 0.6 0 vgs 1.21} "error: vgs = 1.21 is outside the table range*"
expect "gm/ID above the curve's highest" {
    set highest 0.0
    foreach row [grid_curve $table 0.5e-6 0.6 0] {
        set highest [expr {max($highest, [lindex $row 1])}]
    }
    gmid::lookup $device tt_27 0.5e-6 0.6 0 gmid [expr {$highest * 1.001}]
} "error: gmid = * is above the highest gm/ID *"

puts "gmid: damaged table files name the file"
set lines {}
if {[file readable $path]} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
}

# Write a damaged copy of the tt_27 table
proc damaged {name lines} {
    global scratch
    set copy [file join $scratch $name.tbl]
    set channel [open $copy w]
    puts $channel [join $lines "\n"]
    close $channel
    return $copy
}

set first [lsearch $lines "rows *"]
incr first
set missing [file join $scratch missing.tbl]
expect "missing file" {gmid::load_table $missing} "error: $missing: table not found*"
set truncated [damaged truncated [lrange $lines 0 end-100]]
expect "truncated file" {gmid::load_table $truncated} "error: $truncated: truncated*"
set unended [damaged unended [lrange $lines 0 end-1]]
expect "no end marker" {gmid::load_table $unended} "error: $unended: truncated, no end marker"
set garbled [damaged garbled [lreplace $lines $first+5 $first+5 \
    [lreplace [lindex $lines $first+5] 5 5 4.2.1e-5]]]
expect "garbled number" {gmid::load_table $garbled} "error: $garbled: row 6 holds '4.2.1e-5', which is not a number"
set narrow [damaged narrow [lreplace $lines $first+7 $first+7 [lrange [lindex $lines $first+7] 0 end-1]]]
expect "wrong column count" {gmid::load_table $narrow} "error: $narrow: row 8 has 10 columns, expected 11"
expect "lookup on a missing table folder" {
    set saved $gmid::folder
    set gmid::folder $scratch
    set result [catch {gmid::lookup $device ff_0 0.5e-6 0.6 0 vgs 0.6} message]
    set gmid::folder $saved
    list $result $message
} "1 {[file join $scratch $device ff_0.tbl]: table not found*}"

puts "gmid: unknown names and the lookup command"
expect "unknown device" {gmid::lookup sg13_hv_nmos tt_27 0.5e-6 0.6 0 vgs 0.6} "error: unknown device 'sg13_hv_nmos'*"
expect "unknown corner" {gmid::lookup $device tt_9 0.5e-6 0.6 0 vgs 0.6} "error: unknown corner 'tt_9'*"
expect "lookup command prints the seven names" {
    set output [exec tclsh [file join $root tool sizer.tcl] lookup $device tt_27 --l 0.13u --vds 1.2 --vsb 0 --vgs 1.2]
    lmap line [split $output "\n"] {lindex $line 0}
} {vgs id_w gm_id gm_gds ft cgg_w vth}
expect "lookup command with a missing value" {
    catch {exec tclsh [file join $root tool sizer.tcl] lookup $device tt_27 --l 0.13u --vds 1.2 --vsb 0 --vgs} message
    list [lindex $::errorCode 0] [lindex $::errorCode 2]
} {CHILDSTATUS 2}

puts "gmid: table against a direct operating point, and the weak-inversion slope"
# Compare one figure of a direct operating point at another width
proc compared {width fingers name} {
    global root comparisons
    set key $width/$fingers
    if {![info exists comparisons($key)]} {
        set comparisons($key) [gmid::compare_op [file join $root build runs gmid] $width $fingers]
        puts "gmid: table against the op at W [expr {$width * 1e6}] um in $fingers finger(s):\
            [dict map {figure value} [dict get $comparisons($key) difference] {format %+.2f%% [expr {100.0 * $value}]}]"
    }
    expr {abs([dict get $comparisons($key) difference $name]) < 0.01}
}

known_miss "cgg_w within 1 % at W 10u in 2 fingers" "the kit gives less overlap capacitance per width to a device of more fingers (+4.45 %)"
known_miss "id_w within 1 % at W 10u in 1 finger" "a single wider finger carries more current per width in this kit (-10.1 %)"
foreach name {id_w gm_w gds_w cgg_w} {
    expect "$name within 1 % at W 10u in 2 fingers" {compared 10e-6 2 $name} 1
}
expect "id_w within 1 % at W 10u in 1 finger" {compared 10e-6 1 id_w} 1
expect "peak gm/ID within 3 % of 1/(n UT)" {
    set weak [gmid::weak_inversion]
    puts [format "gmid: peak gm/ID %.2f, 1/(n UT) %.2f, n %.3f" [dict get $weak peak_gm_id] \
        [dict get $weak inverse_n_ut] [dict get $weak n]]
    expr {abs([dict get $weak difference]) < 0.03}
} 1

finish
