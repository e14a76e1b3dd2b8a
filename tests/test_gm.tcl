# gm agreement check tests

source [file join [file dirname [info script]] harness.tcl]

# Row of one device with a relative error
proc row {device error} {
    return [list $device tt_85 1.2 gm [expr {1e-5 * (1.0 + $error)}] 1e-5]
}

puts "gm check: the 15 % limit in both signs"
foreach {error expected} {0.149 1 -0.149 1 0.151 0 -0.151 0} {
    expect "one device [format %+.1f [expr {$error * 100}]] %" {
        dict get [gm_check::judge [list [row MI1P 0.01] [row MT1 $error]]] pass
    } $expected
}

puts "gm check: the worst device in both orders"
expect "larger error second" {
    lindex [dict get [gm_check::judge [list [row MI1P 0.05] [row ML1P -0.10]]] worst_row] 0
} ML1P
expect "larger error first" {
    lindex [dict get [gm_check::judge [list [row ML1P -0.10] [row MI1P 0.05]]] worst_row] 0
} ML1P

puts "gm check: figures that cannot be compared fail"
expect "no current, so no gm/ID" {
    gm_check::judge [list [list MB1 tt_85 1.2 gm/ID 20.0 none]]
} "error: *cannot be compared*"
expect "simulated zero" {
    gm_check::judge [list [list MB1 tt_85 1.2 gm 1e-6 0]]
} "error: *cannot be compared*"
expect "no rows" {
    gm_check::judge {}
} "error: no device was compared"

puts "gm check: ngspice output that must fail"
set output "gm_mb1 = 1.2e-05\nid_mb1 = 4.0e-07\n"
expect "missing device" {
    gm_check::figure [spice::parse deck.sp $output {gm_* id_*}] gm_mb2 build/runs/case
} "error: *printed no value for 'gm_mb2'"
expect "nan" {
    spice::parse deck.sp "gm_mb1 = nan\nid_mb1 = 4.0e-07\n" {gm_* id_*}
} "error: *'gm_mb1' is not a finite number: nan"
expect "error line" {
    spice::parse deck.sp "Error: no such vector @n.xpreamp.xmb9.nsg13_lv_nmos\[gm\]\n$output" {gm_* id_*}
} "error: *ngspice reported*"
expect "no figure at all" {
    spice::parse deck.sp "id_mb1 = 4.0e-07\n" {gm_* id_*}
} "error: *printed no value for 'gm_*'"

puts "gm check: netlist ports"
set cases [file join $root tests cases]
expect "missing netlist" {
    gm_check::ports [file join $cases no_such_netlist.spice] brownout_comparator
} "error: netlist not found*"
expect "netlist of another cell" {
    gm_check::ports [file join $cases gm_other_cell.spice] brownout_comparator
} "error: *holds no subcircuit brownout_comparator"
expect "comparator ports in the deck" {
    lmap port {vdd vss vtap vref p1a pl} {gm_check::port_net $port}
} {vdd 0 vtap vref p1a pl}
expect "switches that each clock state closes" {
    set closing [gm_check::closing 1.2]
    list [lmap {name type role prefix} $closing {if {$prefix ne "gds"} continue; set name}] \
        [lmap {name type role prefix} $closing {if {$prefix ne "gds2"} continue; set name}]
} {{MA1N MA1P MA2N MA2P MZ1P MZ1N MZ2P MZ2N} {MB1N MB1P MB2N MB2P}}
expect "PMOS conducts with its gate low" {
    list [gm_check::closed pmos p1b {p1b 0}] [gm_check::closed pmos p1b {p1b 1.2}] [gm_check::closed nmos p1 {p1 1.2}]
} {1 0 1}
expect "phase 2's gates closed, auto-zero held" {
    gm_check::clock_levels 1.07 gates2
} {p1 0 p1b 1.07 p1a 1.07 p2 1.07 p2b 0 pl 0}

finish
