# Comparator sizing

namespace eval comparator {
    # Switch length, narrowest switch and width grid (m)
    variable switch_l 0.13e-6
    variable narrowest 0.15e-6
    variable grid 10.0e-9

    # Highest on-resistance of a transmission gate that passes vref or vtap (ohm)
    variable gate_resistance 50.0e3

    # Coupling capacitor as a multiple of the second stage's input capacitance
    variable coupling_ratio 2.0

    # MIM units of each flying and coupling capacitor, their side grid (m) and the kit's
    # area and edge capacitance (F/m2, F/m)
    variable flying_units 4
    variable coupling_units 2
    variable mim_grid 5.0e-9
    variable mim_area 1.5e-3
    variable mim_edge 40.0e-12

    # Latch devices as width and length (m)
    variable latch_sizes {
        tail       {2.0e-6 0.13e-6}
        input      {2.0e-6 0.13e-6}
        cross_n    {1.0e-6 0.13e-6}
        cross_p    {1.0e-6 0.13e-6}
        reset      {0.5e-6 0.13e-6}
        inverter_n {0.5e-6 0.13e-6}
        inverter_p {1.0e-6 0.13e-6}
    }

    # Mismatch probes: pairs, seed, corner and the clock edge of the injection probe
    variable pairs 40
    variable seed 11
    variable probe_corner tt_85
    variable edge 1.0e-9

    # Flying capacitance of the second offset budget
    variable small_c 10.0e-15
}

# Ports of the comparator, in the subcircuit's order
proc comparator::ports {} {
    return {vdd vss outp outn vtap vref p1 p1b p1a p2 p2b pl}
}

# Ports of the latch, in the subcircuit's order
proc comparator::latch_ports {} {
    return {vdd vss outp outn inp inn clk}
}

# Latch devices: name, type, role, drain, gate, source
# The latch has a PMOS input pair, because the preamplifier's outputs rest near 0.2 to 0.35 V,
# where an NMOS pair barely conducts and the latch cannot decide on a small difference.
proc comparator::latch_instances {} {
    return {
        MCN  nmos inverter_n clkb clk  vss
        MCP  pmos inverter_p clkb clk  vdd
        MT   pmos tail       tail clkb vdd
        MIP  pmos input      sn   inp  tail
        MIN  pmos input      sp   inn  tail
        MPP  pmos cross_p    qn   qp   sn
        MPN  pmos cross_p    qp   qn   sp
        MNP  nmos cross_n    qn   qp   vss
        MNN  nmos cross_n    qp   qn   vss
        MRQP nmos reset      qn   clkb vss
        MRQN nmos reset      qp   clkb vss
        MRSP nmos reset      sn   clkb vss
        MRSN nmos reset      sp   clkb vss
        MBPN nmos inverter_n bp   qp   vss
        MBPP pmos inverter_p bp   qp   vdd
        MOPN nmos inverter_n outp bp   vss
        MOPP pmos inverter_p outp bp   vdd
        MBNN nmos inverter_n bn   qn   vss
        MBNP pmos inverter_p bn   qn   vdd
        MONN nmos inverter_n outn bn   vss
        MONP pmos inverter_p outn bn   vdd
    }
}

# Switches: name, type, role, drain, gate, source
# C2's plate samples vtap in phase 1 and returns to vref in phase 2, the mirror of C1, so that
# the step that reaches the preamplifier is differential. Its common mode, which the
# current-source loads amplify, then stays where the auto-zero left it.
proc comparator::switches {} {
    return {
        MA1N nmos gate a1    p1  vref
        MA1P pmos gate a1    p1b vref
        MB1N nmos gate a1    p2  vtap
        MB1P pmos gate a1    p2b vtap
        MA2N nmos gate a2    p1  vtap
        MA2P pmos gate a2    p1b vtap
        MB2N nmos gate a2    p2  vref
        MB2P pmos gate a2    p2b vref
        MZ1P nmos zero out1n p1a in1p
        MZ1N nmos zero out1p p1a in1n
        MZ2P nmos zero out2n p1a in2p
        MZ2N nmos zero out2p p1a in2n
    }
}

# Capacitors: name, role, top plate, bottom plate
# The top plate has the smaller parasitic, so it takes the floating preamplifier input.
proc comparator::capacitors {} {
    return {
        C1  flying   in1p a1
        C2  flying   in1n a2
        CC1 coupling in2p out1p
        CC2 coupling in2n out1n
    }
}

# Sub-cells of the comparator: instance, cell and the nets on its ports
proc comparator::cells {} {
    return {
        X1 brownout_preamp {vdd vss out1p out1n out2p out2n in1p in1n in2p in2n}
        X2 brownout_latch  {vdd vss outp outn out2p out2n pl}
    }
}

# Every device of the comparator, flattened: a dict for each, nets by terminal
# Inner nets of a sub-cell are named after its instance, as in x1_nbias.
proc comparator::devices {sizes} {
    set comparator [dict get $sizes comparator]
    set devices {}

    # Add the switches
    foreach {name type role drain gate source} [switches] {
        set w [dict get $comparator ${role}_w]
        lappend devices [dict create name $name kind $type w $w l [dict get $comparator switch_l] m 1 \
            nets [dict create d $drain g $gate s $source b [bulk $type]]]
    }

    # Add the capacitors as their units
    foreach {name role top bottom} [capacitors] {
        set side [dict get $comparator ${role}_side]
        lappend devices [dict create name $name kind cap w $side l $side m [dict get $comparator ${role}_units] \
            nets [dict create plus $top minus $bottom]]
    }

    # Add the preamplifier's devices and bias resistor
    set preamp [dict get $sizes preamp]
    set map [port_map X1]
    foreach {name type w l m drain gate source} [preamp::instances $preamp] {
        lappend devices [dict create name x1_$name kind $type w $w l $l m $m \
            nets [dict create d [net $map x1 $drain] g [net $map x1 $gate] s [net $map x1 $source] b [bulk $type]]]
    }
    set resistor [dict get $preamp resistor]
    foreach {name above below} [preamp::resistors $preamp] {
        lappend devices [dict create name x1_$name kind rhigh w [dict get $resistor w] l [dict get $resistor l] m 1 \
            nets [dict create plus [net $map x1 $above] minus [net $map x1 $below] b vss]]
    }

    # Add the latch's devices
    set map [port_map X2]
    foreach {name type role drain gate source} [latch_instances] {
        lassign [dict get $comparator latch $role] w l
        lappend devices [dict create name x2_$name kind $type w $w l $l m 1 \
            nets [dict create d [net $map x2 $drain] g [net $map x2 $gate] s [net $map x2 $source] b [bulk $type]]]
    }
    return $devices
}

proc comparator::bulk {type} {
    return [dict get {nmos vss pmos vdd} $type]
}

# Ports of a sub-cell, in its subcircuit's order
proc comparator::port_map_ports {cell} {
    if {$cell eq "brownout_preamp"} {
        return [preamp::ports 2]
    }
    return [latch_ports]
}

# Nets of a sub-cell instance's ports in the comparator
proc comparator::port_map {instance} {
    foreach {name cell nets} [cells] {
        if {$name eq $instance} {
            set map [dict create]
            foreach port [port_map_ports $cell] net $nets {
                dict set map $port $net
            }
            return $map
        }
    }
    return -code error "no sub-cell instance $instance in the comparator"
}

# Comparator net of a sub-cell's net
proc comparator::net {map prefix name} {
    if {[dict exists $map $name]} {
        return [dict get $map $name]
    }
    return ${prefix}_$name
}

# Round a width up to the grid, no narrower than the narrowest switch
proc comparator::snap {width} {
    variable grid
    variable narrowest
    set width [expr {max($width, $narrowest)}]
    return [expr {ceil($width / $grid - 1e-6) * $grid}]
}

# Side of a square MIM unit of a capacitance, on the MIM grid
proc comparator::mim_side {capacitance} {
    variable mim_area
    variable mim_edge
    variable mim_grid
    set b [expr {4.0 * $mim_edge}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $mim_area * $capacitance)) / (2.0 * $mim_area)}]
    return [expr {round($side / $mim_grid) * $mim_grid}]
}

# Capacitance of a square MIM unit
proc comparator::mim_value {side} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $side * $side + 4.0 * $mim_edge * $side}]
}

# Conductance of a transmission gate per width, both devices of equal width
proc comparator::gate_conductance {corner rail node width} {
    variable switch_l
    set n [gmid::conductance sg13_lv_nmos $corner $switch_l [expr {$rail - $node}] $node $width]
    set p [gmid::conductance sg13_lv_pmos $corner $switch_l $node [expr {$rail - $node}] $width]
    return [expr {$n + $p}]
}

# Auto-zero switch conductance per width at its node
proc comparator::zero_conductance {corner rail node width} {
    variable switch_l
    return [gmid::conductance sg13_lv_nmos $corner $switch_l [expr {$rail - $node}] $node $width]
}

# Least conductance over the points of a switch, and where
proc comparator::least {points conductance width} {
    set least 1e30
    foreach point $points {
        set g [{*}$conductance {*}$point $width]
        if {$g < $least} {
            set least $g
            set worst $point
        }
    }
    return [list $least $worst]
}

# Width for an on-resistance, sized again at its own width, because narrow fingers conduct differently
proc comparator::switch_width {points conductance resistance} {
    variable narrowest
    set width $narrowest
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [least $points $conductance $width] g worst
        set width [snap [expr {1.0 / ($g * $resistance)}]]
    }
    lassign [least $points $conductance $width] g worst
    return [dict create w $width worst $worst resistance [expr {1.0 / ($g * $width)}]]
}

# Size the transmission gates for their on-resistance at every corner, rail and reference level
proc comparator::size_gates {target} {
    variable gate_resistance
    set points {}
    foreach corner [corners::names] {
        foreach rail [list [dict get $target rail_low] [dict get $target rail]] {
            foreach scale {-1 0 1} {
                lappend points [list $corner $rail \
                    [expr {[dict get $target vref] * (1.0 + $scale * [dict get $target vref_tolerance])}]]
            }
        }
    }
    return [switch_width $points comparator::gate_conductance $gate_resistance]
}

# Size the auto-zero switches so that each stays below the input device's 1/gm
proc comparator::size_zero {preamp} {
    set points {}
    set limit 1e30
    dict for {corner levels} [dict get $preamp prediction] {
        dict for {rail point} $levels {
            lappend points [list $corner $rail [dict get $point nodes drain]]
            set limit [expr {min($limit, 1.0 / [dict get $point devices MI1P gm])}]
        }
    }
    return [dict merge [switch_width $points comparator::zero_conductance $limit] [dict create limit $limit]]
}

# Deck of the injection probe: pairs of auto-zero switches opening onto C + Cin
proc comparator::injection_deck {width load rail vd} {
    variable switch_l
    variable pairs
    variable seed
    variable probe_corner
    variable edge
    set lines [list "* auto-zero switch injection, $pairs pairs, $probe_corner" [corners::header $probe_corner 1]]
    lappend lines ".option seed=$seed" "Vdrive drive 0 $vd"
    lappend lines [format "Vgate gate 0 pulse(%g 0 10n %g %g 1 2)" $rail $edge $edge]
    for {set i 0} {$i < 2 * $pairs} {incr i} {
        lappend lines [format "XS%d drive gate n%d 0 sg13_lv_nmos w=%gu l=%gu ng=1 m=1" $i $i \
            [expr {$width * 1e6}] [expr {$switch_l * 1e6}]]
        lappend lines [format "C%d n%d 0 %g" $i $i $load]
    }
    lappend lines ".control" "set num_threads=1" "tran 0.1n 60n"
    for {set i 0} {$i < 2 * $pairs} {incr i} {
        lappend lines "let step$i = v(n$i)\[length(time) - 1\] - $vd" "print step$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Deck of a threshold probe: instances of one device at its bias
proc comparator::threshold_deck {type w l m vgs vds vsb} {
    variable pairs
    variable seed
    variable probe_corner
    set model [preamp::model $type]
    set lines [list "* threshold mismatch, $model, $pairs pairs, $probe_corner" [corners::header $probe_corner 1]]
    lappend lines ".option seed=$seed" "Vs s 0 $vsb" [format "Vg g s %g" $vgs] [format "Vd d s %g" $vds]
    for {set i 0} {$i < 2 * $pairs} {incr i} {
        lappend lines [format "XM%d d g s 0 %s w=%gu l=%gu ng=1 m=%d" $i $model [expr {$w * 1e6}] [expr {$l * 1e6}] $m]
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set i 0} {$i < 2 * $pairs} {incr i} {
        lappend lines "let vth$i = @n.xm$i.n$model\[vth\]" "print vth$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Sample standard deviation of the differences of consecutive pairs
proc comparator::pair_sigma {figures prefix pairs} {
    set differences {}
    for {set i 0} {$i < $pairs} {incr i} {
        lappend differences [expr {[dict get $figures $prefix[expr {2 * $i}]] - [dict get $figures $prefix[expr {2 * $i + 1}]]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$differences] / double($pairs)}]
    set sum 0.0
    foreach value $differences {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($pairs - 1))}]
}

# Offset terms at 3 sigma, referred to vtap, at one flying capacitance
proc comparator::budget {c cin gain probes latch_sigma temperature} {
    set k [expr {$c / ($c + $cin)}]
    set kt [expr {1.380649e-23 * ($temperature + 273.15)}]
    set charge [dict get $probes charge]
    set terms [dict create \
        preamp [expr {3.0 * [dict get $probes vos] / ((1.0 + $gain) * $k)}] \
        injection [expr {3.0 * $charge / $c}] \
        latch [expr {3.0 * $latch_sigma / ($gain * $k)}] \
        thermal [expr {3.0 * sqrt(2.0 * $kt / $c) / $k}]]
    set sum 0.0
    dict for {name value} $terms {
        set sum [expr {$sum + $value * $value}]
    }
    return [dict create c $c k $k terms $terms total [expr {sqrt($sum)}]]
}

# Size the switches, capacitors and latch around the sized preamplifier
proc comparator::size {target preamp rundir} {
    variable switch_l
    variable coupling_ratio
    variable flying_units
    variable coupling_units
    variable latch_sizes
    variable pairs
    variable probe_corner
    variable small_c

    # Size the switches
    set gates [size_gates $target]
    set zero [size_zero $preamp]
    puts [format "comparator: gates %.2f um (%.1f kohm at %s), auto-zero switches %.2f um (%.1f kohm at %s)" \
        [expr {[dict get $gates w] * 1e6}] [expr {[dict get $gates resistance] / 1e3}] [lrange [dict get $gates worst] 0 1] \
        [expr {[dict get $zero w] * 1e6}] [expr {[dict get $zero resistance] / 1e3}] [lrange [dict get $zero worst] 0 1]]

    # Size the coupling capacitors from the second stage's input capacitance
    set rail_low [dict get $preamp rail_low]
    set cin [dict get $preamp prediction ss_0 $rail_low cin]
    set sized_c [dict get $preamp flying c]
    set coupling_c [expr {ceil($coupling_ratio * $cin / 5e-15 - 1e-6) * 5e-15}]

    # Gain through both stages and the coupling at every corner and rail
    set least 1e30
    set gains [dict create]
    dict for {corner levels} [dict get $preamp prediction] {
        dict for {rail point} $levels {
            set stage [dict get $point stage_gain]
            set k2 [expr {$coupling_c / ($coupling_c + [dict get $point cin])}]
            set k [expr {$sized_c / ($sized_c + [dict get $point cin])}]
            set gain [expr {$stage * $stage * $k2}]
            dict set gains $corner $rail [dict create gain $gain k $k k2 $k2]
            if {$gain * $k < $least} {
                set least [expr {$gain * $k}]
                set least_at [list $corner $rail]
            }
        }
    }
    if {$least < [dict get $preamp needed]} {
        return -code error [format "the comparator reaches A k = %.1f at %s, under the %.1f that the latch term needs" \
            $least $least_at [dict get $preamp needed]]
    }

    # Probe the threshold mismatch of the input devices and loads, and the switch injection
    set rail [dict get $target rail]
    set point [dict get $preamp prediction $probe_corner $rail]
    set psizes [dict get $preamp sizes]
    set input [dict get $point devices MI1P]
    set load [dict get $point devices ML1P]
    set folders {}
    foreach {name type w l m device} [list input nmos [dict get $psizes widths input] [dict get $psizes input_l] \
            [dict get $psizes input_units] $input load pmos [dict get $psizes widths load] [dict get $psizes load_l] 1 $load] {
        set folder [file join $rundir comparator threshold_$name]
        spice::prepare $folder [threshold_deck $type $w $l $m [dict get $device vgs] [dict get $device vds] [dict get $device vsb]]
        lappend folders $folder
    }
    set folder [file join $rundir comparator injection]
    set vd [dict get $point nodes drain]
    spice::prepare $folder [injection_deck [dict get $zero w] [expr {$sized_c + [dict get $point cin]}] $rail $vd]
    puts "comparator: probing mismatch with $pairs pairs at $probe_corner"
    lassign [spice::run $folders {vth*}] input_vth load_vth
    set steps [lindex [spice::run [list $folder] {step*}] 0]
    set input_sigma [pair_sigma $input_vth vth $pairs]
    set load_sigma [pair_sigma $load_vth vth $pairs]
    set step_sigma [pair_sigma $steps step $pairs]
    set ratio [expr {[dict get $load gm] / [dict get $input gm]}]
    set vos [expr {sqrt($input_sigma ** 2 + ($ratio * $load_sigma) ** 2)}]
    set charge [expr {$step_sigma * ($sized_c + [dict get $point cin])}]
    set probes [dict create input_sigma $input_sigma load_sigma $load_sigma load_ratio $ratio vos $vos \
        step_sigma $step_sigma charge $charge]

    # Draw C1 and C2 at the flying capacitance, in square MIM units
    set flying_c $sized_c
    set flying_side [mim_side [expr {$flying_c / $flying_units}]]
    set coupling_side [mim_side [expr {$coupling_c / $coupling_units}]]
    set sizes [dict create switch_l $switch_l gate_w [dict get $gates w] zero_w [dict get $zero w] \
        flying_c $flying_c flying_k [expr {$flying_c / ($flying_c + $cin)}] flying_units $flying_units \
        flying_side $flying_side coupling_c $coupling_c coupling_units $coupling_units coupling_side $coupling_side \
        latch $latch_sizes]

    # Budget the offset at the drawn and at the small flying capacitance
    set temperature [dict get [corners::get $probe_corner] temp]
    set gain [dict get $gains $probe_corner $rail gain]
    set latch_sigma $preamp::latch_sigma
    set cin_probe [dict get $point cin]
    set sized [budget $flying_c $cin_probe $gain $probes $latch_sigma $temperature]
    set small [budget $small_c $cin_probe $gain $probes $latch_sigma $temperature]
    puts [format "comparator: offset at 3 sigma %.3f mV with %.0f fF, %.3f mV with %.0f fF" \
        [expr {[dict get $sized total] * 1e3}] [expr {$flying_c * 1e15}] [expr {[dict get $small total] * 1e3}] \
        [expr {$small_c * 1e15}]]
    return [dict create sizes $sizes gates $gates zero $zero gains $gains least $least least_at $least_at \
        probes $probes sized $sized small $small cin $cin_probe gain $gain temperature $temperature rail $rail]
}
