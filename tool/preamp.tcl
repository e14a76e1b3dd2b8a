# Preamplifier sizing

namespace eval preamp {
    # Channel lengths (m)
    variable input_l 1.0e-6
    variable load_l 2.0e-6
    variable bias_l 2.0e-6

    # gm/ID at the sizing point, ss_0 at the lowest rail
    variable input_gmid 25.0
    variable load_gmid 12.0
    variable bias_gmid 18.0

    # Units of each input device, drawn common-centroid
    variable input_units 2

    # Tail as a multiple of the bias diode, and load current as a share of half the tail
    variable tail_ratio 4
    variable load_ratio 0.75

    # Share of the bias and preamplifier budget that the worst corner may use
    variable current_share 0.8

    # Bias resistor width, longest segment and probe lengths (m)
    variable resistor_w 0.5e-6
    variable segment_max 40.0e-6
    variable probe_lengths {10.0e-6 40.0e-6}

    # Offset of a minimum StrongARM latch at 1 sigma, from a probe of 40 samples at tt_85
    variable latch_sigma 19.8e-3

    # Shares of the offset target at 3 sigma
    variable shares {preamp 0.4 injection 0.267 latch 0.4 thermal 0.533}

    # Width grid, narrowest device and widest finger (m)
    variable grid 10.0e-9
    variable narrowest 1.0e-6
    variable finger_max 5.0e-6

    # Flying capacitor grid and the hottest corner temperature for kT/C
    variable cap_grid 5.0e-15
    variable hottest 85.0

    # Highest tail voltage of the operating-point search
    variable tail_top 0.4

    # Iterations of the bias and width loop
    variable passes 8
}

# Kit model of a device type
proc preamp::model {type} {
    return [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
}

# Ports of the cell with its stages, in the subcircuit's order
proc preamp::ports {stages} {
    set outputs {}
    set inputs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend outputs out${stage}p out${stage}n
        lappend inputs in${stage}p in${stage}n
    }
    return [concat vdd vss $outputs $inputs]
}

# Instances of the cell: name, type, width, length, fingers, multiplier, drain, gate, source
proc preamp::instances {sizes} {
    set list {}
    set widths [dict get $sizes widths]
    set l_bias [dict get $sizes bias_l]
    set l_in [dict get $sizes input_l]
    set l_load [dict get $sizes load_l]
    lappend list MB1 nmos [dict get $widths bias_n] $l_bias 1 nbias nbias vss
    lappend list MB2 nmos [dict get $widths bias_n] $l_bias 1 pbias nbias vss
    lappend list MB3 pmos [dict get $widths bias_p] $l_bias 1 pbias pbias vdd
    for {set stage 1} {$stage <= [dict get $sizes stages]} {incr stage} {
        lappend list MT$stage nmos [dict get $widths bias_n] $l_bias [dict get $sizes tail_ratio] tail$stage nbias vss
        lappend list MI${stage}P nmos [dict get $widths input] $l_in [dict get $sizes input_units] out${stage}n in${stage}p tail$stage
        lappend list MI${stage}N nmos [dict get $widths input] $l_in [dict get $sizes input_units] out${stage}p in${stage}n tail$stage
        lappend list ML${stage}P pmos [dict get $widths load] $l_load 1 out${stage}n pbias vdd
        lappend list ML${stage}N pmos [dict get $widths load] $l_load 1 out${stage}p pbias vdd
    }
    return $list
}

# Segments of the bias resistor from vdd down to nbias: name, upper and lower node
proc preamp::resistors {sizes} {
    set list {}
    set above vdd
    set count [dict get $sizes resistor segments]
    for {set i 1} {$i <= $count} {incr i} {
        set below [expr {$i == $count ? "nbias" : "rbias_$i"}]
        lappend list RB$i $above $below
        set above $below
    }
    return $list
}

# Fingers of a width
proc preamp::fingers {width} {
    variable finger_max
    return [expr {max(1, int(ceil($width / $finger_max - 1e-9)))}]
}

# Round a width up to the grid, no narrower than the narrowest device
proc preamp::snap {width} {
    variable grid
    variable narrowest
    set width [expr {max($width, $narrowest)}]
    return [expr {ceil($width / $grid - 1e-6) * $grid}]
}

# Drain current magnitude of one device at its bias
proc preamp::drain {type width length multiplier corner vgs vds vsb} {
    set row [gmid::lookup [model $type] $corner $length $vds $vsb vgs $vgs]
    return [expr {[dict get $row id_w] * $width * $multiplier}]
}

# Root of a falling function between two points, by bisection
proc preamp::bisect {function low high {steps 32}} {
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {$at_low < 0 || $at_high > 0} {
        return -code error "no operating point between $low and $high V in [lindex $function 0]"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Lowest drain-source voltage that the tables hold
proc preamp::vds_floor {} {
    return [lindex $gmid::drains 0]
}

# Current into the bias diode less the current through the resistor
proc preamp::bias_error {sizes corner rail resistance vnb} {
    set w [dict get $sizes widths bias_n]
    set l [dict get $sizes bias_l]
    set diode [drain nmos $w $l 1 $corner $vnb $vnb 0.0]
    return [expr {($rail - $vnb) / $resistance - $diode}]
}

# Current of the PMOS diode less the NMOS mirror's
proc preamp::mirror_error {sizes corner rail vnb vpb} {
    set l [dict get $sizes bias_l]
    set sink [drain nmos [dict get $sizes widths bias_n] $l 1 $corner $vnb $vpb 0.0]
    set source [drain pmos [dict get $sizes widths bias_p] $l 1 $corner [expr {$rail - $vpb}] [expr {$rail - $vpb}] 0.0]
    return [expr {$source - $sink}]
}

# Load current less input current at one drain voltage, inputs tied to their drains
proc preamp::drain_error {sizes corner rail vpb vtail vd} {
    set load [drain pmos [dict get $sizes widths load] [dict get $sizes load_l] 1 $corner \
        [expr {$rail - $vpb}] [expr {$rail - $vd}] 0.0]
    set input [drain nmos [dict get $sizes widths input] [dict get $sizes input_l] [dict get $sizes input_units] $corner \
        [expr {$vd - $vtail}] [expr {$vd - $vtail}] $vtail]
    return [expr {$load - $input}]
}

# Drain voltage of a stage at one tail voltage
proc preamp::stage_drain {sizes corner rail vpb vtail} {
    set floor [vds_floor]
    return [bisect [list preamp::drain_error $sizes $corner $rail $vpb $vtail] \
        [expr {$vtail + $floor}] [expr {$rail - $floor}]]
}

# Twice the input current less the tail current at one tail voltage
proc preamp::tail_error {sizes corner rail vnb vpb vtail} {
    set vd [stage_drain $sizes $corner $rail $vpb $vtail]
    set input [drain nmos [dict get $sizes widths input] [dict get $sizes input_l] [dict get $sizes input_units] $corner \
        [expr {$vd - $vtail}] [expr {$vd - $vtail}] $vtail]
    set tail [drain nmos [dict get $sizes widths bias_n] [dict get $sizes bias_l] [dict get $sizes tail_ratio] \
        $corner $vnb $vtail 0.0]
    return [expr {2.0 * $input - $tail}]
}

# Operating point with the inputs tied to their own drains, as in phase 1
proc preamp::operate {sizes corner rail resistance} {
    set floor [vds_floor]
    set vnb [bisect [list preamp::bias_error $sizes $corner $rail $resistance] $floor [expr {min($rail, 1.2) - $floor}]]
    set vpb [bisect [list preamp::mirror_error $sizes $corner $rail $vnb] $floor [expr {$rail - $floor}]]
    set vtail [bisect [list preamp::tail_error $sizes $corner $rail $vnb $vpb] $floor $preamp::tail_top]
    set vd [stage_drain $sizes $corner $rail $vpb $vtail]

    # Bias of every device, as magnitudes
    set biases [dict create \
        bias_diode [list nmos $vnb $vnb 0.0] \
        bias_mirror [list nmos $vnb $vpb 0.0] \
        bias_pmos [list pmos [expr {$rail - $vpb}] [expr {$rail - $vpb}] 0.0] \
        tail [list nmos $vnb $vtail 0.0] \
        input [list nmos [expr {$vd - $vtail}] [expr {$vd - $vtail}] $vtail] \
        load [list pmos [expr {$rail - $vpb}] [expr {$rail - $vd}] 0.0]]
    set devices [dict create]
    foreach {name type w l m drain gate source} [instances $sizes] {
        set role [role $name]
        lassign [dict get $biases $role] type vgs vds vsb
        set row [gmid::lookup [model $type] $corner $l $vds $vsb vgs $vgs]
        set id [expr {[dict get $row id_w] * $w * $m}]
        set gm [gmid::gm $row $id]
        dict set devices $name [dict create role $role type $type vgs $vgs vds $vds vsb $vsb id $id \
            gm $gm gm_id [dict get $row gm_id] gds [expr {$gm / [dict get $row gm_gds]}] \
            cgg [expr {[dict get $row cgg_w] * $w * $m}] cgd [expr {[dict get $row cgd_w] * $w * $m}] \
            vth [dict get $row vth]]
    }

    # Gain of each stage in phase 2 and the supply current
    set input [dict get $devices MI1P]
    set load [dict get $devices ML1P]
    set gain [expr {[dict get $input gm] / ([dict get $input gds] + [dict get $load gds])}]
    set stages [dict get $sizes stages]
    set supply [expr {[dict get $devices MB1 id] + [dict get $devices MB2 id]}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set supply [expr {$supply + [dict get $devices ML${stage}P id] + [dict get $devices ML${stage}N id]}]
    }
    set cin [expr {[dict get $input cgg] + $gain * [dict get $input cgd]}]

    # Take the least margin over saturation, with 2 / (gm/ID) as the saturation voltage
    set headroom 1e9
    foreach name {MB2 MI1P ML1P} {
        set device [dict get $devices $name]
        set margin [expr {[dict get $device vds] - 2.0 / [dict get $device gm_id]}]
        if {$margin < $headroom} {
            set headroom $margin
            set tightest $name
        }
    }
    return [dict create corner $corner rail $rail resistance $resistance \
        nodes [dict create nbias $vnb pbias $vpb tail $vtail drain $vd] \
        devices $devices stage_gain $gain gain [expr {$gain ** $stages}] supply $supply cin $cin \
        headroom $headroom tightest $tightest]
}

# Role of an instance, from its name
proc preamp::role {name} {
    switch -glob -- $name {
        MB1 {return bias_diode}
        MB2 {return bias_mirror}
        MB3 {return bias_pmos}
        MT* {return tail}
        MI* {return input}
        ML* {return load}
    }
    return -code error "unknown preamplifier device $name"
}

# Width for a gm/ID at a current, with the drain tied to the gate
proc preamp::diode_width {type length corner current gm_id vsb} {
    set vds 0.4
    for {set i 0} {$i < 4} {incr i} {
        set row [gmid::lookup [model $type] $corner $length $vds $vsb gmid $gm_id]
        set vds [dict get $row vgs]
    }
    return [expr {$current / [dict get $row id_w]}]
}

# Deck of rhigh probes of the bias resistor width, each fed by 1 uA
proc preamp::resistor_fit {rundir} {
    variable resistor_w
    variable probe_lengths
    set units {}
    foreach l $probe_lengths {
        lappend units [format "r_%s" [divider::tag $l]] $resistor_w $l
    }
    set folders {}
    foreach corner [corners::names] {
        set folder [file join $rundir resistor_fit $corner]
        spice::prepare $folder [divider::unit_deck "bias resistor fit, $corner" [corners::header $corner] $units]
        lappend folders $folder
    }
    set fits [dict create]
    foreach corner [corners::names] figures [spice::run $folders {r_*}] {
        lassign $probe_lengths l1 l2
        set r1 [dict get $figures [format "r_%s" [divider::tag $l1]]]
        set r2 [dict get $figures [format "r_%s" [divider::tag $l2]]]
        set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
        dict set fits $corner [dict create head [expr {$r1 - $slope * $l1}] slope $slope]
    }
    return $fits
}

# Resistance of the bias resistor at one corner
proc preamp::resistance {fits corner resistor} {
    set fit [dict get $fits $corner]
    return [expr {[dict get $resistor segments] * ([dict get $fit head] + [dict get $fit slope] * [dict get $resistor l])}]
}

# Segments and their length for a resistance at one corner
proc preamp::segments {fits corner value} {
    variable segment_max
    set fit [dict get $fits $corner]
    set longest [expr {[dict get $fit head] + [dict get $fit slope] * $segment_max}]
    set count [expr {int(ceil($value / $longest - 1e-9))}]
    set l [expr {($value / $count - [dict get $fit head]) / [dict get $fit slope]}]
    return [dict create segments $count l [expr {round($l / 10e-9) * 10e-9}]]
}

# Flying capacitance for the thermal share, and its attenuation
proc preamp::flying {target cin} {
    variable shares
    variable cap_grid
    variable hottest
    set allowed [expr {[dict get $shares thermal] * [dict get $target offset] / 3.0}]
    set kt [expr {1.380649e-23 * ($hottest + 273.15)}]
    for {set c $cap_grid} {$c < 10e-12} {set c [expr {$c + $cap_grid}]} {
        set k [expr {$c / ($c + $cin)}]
        set sigma [expr {sqrt(2.0 * $kt / $c) / $k}]
        if {$sigma <= $allowed} {
            return [dict create c $c k $k sigma $sigma allowed $allowed]
        }
    }
    return -code error "no flying capacitance under 10 pF meets the thermal share of the offset target"
}

# Least gain over the corners and rails, failing where the gain or the current misses its limit
proc preamp::verdict {prediction c needed limit} {
    set least_stage 1e9
    set least 1e9
    set least_at {}
    dict for {corner levels} $prediction {
        dict for {level point} $levels {
            set k [expr {$c / ($c + [dict get $point cin])}]
            set least_stage [expr {min($least_stage, [dict get $point stage_gain] * $k)}]
            if {[dict get $point gain] * $k < $least} {
                set least [expr {[dict get $point gain] * $k}]
                set least_at [list $corner $level]
            }
            if {[dict get $point headroom] < 0.0} {
                return -code error [format "%s leaves saturation at %s, %s V (%.0f mV short)" \
                    [dict get $point tightest] $corner $level [expr {-[dict get $point headroom] * 1e3}]]
            }
            if {[dict get $point supply] > $limit} {
                return -code error [format "bias and preamplifier draw %.3f uA at %s, %s V, over preamp_current" \
                    [expr {[dict get $point supply] * 1e6}] $corner $level]
            }
        }
    }
    if {$least < $needed} {
        return -code error [format "the preamplifier reaches A k = %.1f at %s, under the %.1f that the latch term needs" \
            $least $least_at $needed]
    }
    return [dict create least $least least_at $least_at least_stage $least_stage]
}

# Size the preamplifier and its bias, and predict it at every corner and rail
proc preamp::size {target rundir} {
    variable input_l
    variable load_l
    variable bias_l
    variable input_gmid
    variable load_gmid
    variable bias_gmid
    variable input_units
    variable tail_ratio
    variable load_ratio
    variable current_share
    variable latch_sigma
    variable shares
    variable passes

    dict with target {}
    set budget [expr {$current_share * $preamp_current}]

    # Fit the bias resistor at every corner
    puts "preamp: fitting the bias resistor at [llength [corners::names]] corners"
    set fits [resistor_fit $rundir]

    # Start from two stages, the budget's reference current and square devices
    set stages 2
    set reference [expr {$budget / (2.0 + $stages * $tail_ratio)}]
    set sizes [dict create stages $stages input_units $input_units tail_ratio $tail_ratio input_l $input_l load_l $load_l bias_l $bias_l \
        widths [dict create bias_n $bias_l bias_p $bias_l input $input_l load [expr {$bias_l * 2.0 * $load_ratio}]]]
    set resistor [segments $fits ff_85 [expr {($rail - 0.25) / $reference}]]

    # Alternate the resistor for the budget and the widths for the gm/ID at the sizing point
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set before [list [dict get $sizes widths] $resistor]
        set worst 0.0
        foreach corner [corners::names] {
            set point [operate $sizes $corner $rail [resistance $fits $corner $resistor]]
            if {[dict get $point supply] > $worst} {
                set worst [dict get $point supply]
                set worst_corner $corner
            }
        }
        set value [expr {[resistance $fits $worst_corner $resistor] * $worst / $budget}]
        set resistor [segments $fits $worst_corner $value]

        set point [operate $sizes ss_0 $rail_low [resistance $fits ss_0 $resistor]]
        set devices [dict get $point devices]
        set nodes [dict get $point nodes]
        set bias_n [diode_width nmos $bias_l ss_0 [dict get $devices MB1 id] $bias_gmid 0.0]
        set bias_p [diode_width pmos $bias_l ss_0 [dict get $devices MB2 id] $load_gmid 0.0]
        set input [expr {[diode_width nmos $input_l ss_0 [dict get $devices MI1P id] $input_gmid [dict get $nodes tail]] \
            / $input_units}]
        set load [expr {$bias_p * $tail_ratio / 2.0 * $load_ratio}]
        set requested [dict create bias_n $bias_n bias_p $bias_p input $input load $load]
        dict set sizes widths [dict map {name width} $requested {snap $width}]
        puts [format "preamp: pass %d, resistor %d x %.2f um, worst %.3f uA at %s, input W %.2f um" $pass \
            [dict get $resistor segments] [expr {[dict get $resistor l] * 1e6}] [expr {$worst * 1e6}] \
            $worst_corner [expr {[dict get $sizes widths input] * 1e6}]]
        if {$before eq [list [dict get $sizes widths] $resistor]} {
            break
        }
    }
    dict set sizes resistor [dict merge $resistor [dict create w $preamp::resistor_w]]

    # Predict every corner at the lowest rail and the full rail
    set prediction [dict create]
    foreach corner [corners::names] {
        foreach level [list $rail_low $rail] {
            dict set prediction $corner $level [operate $sizes $corner $level [resistance $fits $corner $resistor]]
        }
    }

    # Size the flying capacitors at the input capacitance of the sizing point
    set cin [dict get $prediction ss_0 $rail_low cin]
    set flying [flying $target $cin]

    # Gain needed for the latch term, and the gain of one stage alone
    set needed [expr {3.0 * $latch_sigma / ([dict get $shares latch] * $offset)}]
    set verdict [verdict $prediction [dict get $flying c] $needed $preamp_current]
    dict with verdict {}
    return [dict create sizes $sizes requested $requested prediction $prediction fits $fits flying $flying needed $needed \
        least $least least_at $least_at least_stage $least_stage budget $budget rail_low $rail_low]
}

# Deck of the sized cell with every input held at its own drain through a large inductor
proc preamp::gain_deck {sizes corner rail} {
    set resistor [dict get $sizes resistor]
    set lines [list "* preamplifier stage gain, $corner, $rail V" [corners::header $corner] "Vdd vdd 0 $rail"]

    # Draw the bias resistor and the devices from their lists
    foreach {name above below} [resistors $sizes] {
        lappend lines "X$name $above $below 0 rhigh w=[dict get $resistor w] l=[dict get $resistor l] m=1 b=0"
    }
    foreach {name type width length multiplier drain gate source} [instances $sizes] {
        set bulk [expr {$type eq "nmos" ? 0 : "vdd"}]
        set drain [expr {$drain eq "vss" ? 0 : $drain}]
        set source [expr {$source eq "vss" ? 0 : $source}]
        lappend lines "X$name $drain $gate $source $bulk [model $type] w=$width l=$length ng=[fingers $width] m=$multiplier"
    }

    # Hold each input at its drain for DC and drive stage 1 differentially
    for {set stage 1} {$stage <= [dict get $sizes stages]} {incr stage} {
        lappend lines "LP$stage out${stage}n in${stage}p 1e12" "LN$stage out${stage}p in${stage}n 1e12"
        if {$stage == 1} {
            lappend lines "CP1 in1p drive_p 1" "CN1 in1n drive_n 1"
            lappend lines "VP drive_p 0 dc 0 ac 0.5" "VN drive_n 0 dc 0 ac -0.5"
        } else {
            lappend lines "CP$stage in${stage}p 0 1" "CN$stage in${stage}n 0 1"
        }
    }
    lappend lines ".control" "set num_threads=1" "op" "ac lin 1 1 1"
    lappend lines "let gain = mag(v(out1p) - v(out1n))" "print gain" ".endc" ".end"
    return [join $lines "\n"]
}

# Stage gain predicted from the tables against an ngspice AC run
proc preamp::gain_check {result rundir {corner tt_85}} {
    set sizes [dict get $result sizes]
    set rail [lindex [dict keys [dict get $result prediction $corner]] end]
    set folder [file join $rundir gain]
    spice::prepare $folder [gain_deck $sizes $corner $rail]
    set figures [lindex [spice::run [list $folder] {gain}] 0]
    return [dict create corner $corner rail $rail simulated [dict get $figures gain] \
        predicted [dict get $result prediction $corner $rail stage_gain]]
}
