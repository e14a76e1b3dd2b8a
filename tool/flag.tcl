# Flag latch, output drivers and low-rail detector

namespace eval flag {
    # Size roles: NMOS width, PMOS width and length (m)
    # The latch holds its state through two long, narrow inverters and is written on
    # both nodes at once by the write devices. Its loop stays weak against the node
    # capacitance over one time step of the benches, which keeps a long step across
    # the end of the latch phase from landing the solution in the other state.
    # The detector's pull-up is two PMOS of 3 um in series and its pull-down, gated by
    # vref, four NMOS of 4 um. The weak pulls toward the asserted state are two
    # vref-gated NMOS in series each, of 16 um on qb and of 4 um on bor_n. A release
    # stays released against the pull on qb at every corner and sample down to 40 mV
    # below the comparator's highest failing rail. With 14 um, the strongest pull that
    # keeps 20 mV, a low-rail run stopped in the simulator, so 16 um is kept. The pull
    # on bor_n loses to the output driver wherever a release is written, and its length
    # is set by the current it draws while the flag is released.
    variable roles {
        logic     {0.3e-6 0.6e-6 0.13e-6}
        write     {1.0e-6 1.0e-6 0.13e-6}
        hold      {0.15e-6 0.15e-6 2.0e-6}
        sense     {0.3e-6 3.0e-6 0.13e-6}
        detect_up   {0 0.15e-6 3.0e-6}
        detect_down {0.15e-6 0 4.0e-6}
        weak      {0.15e-6 0 4.0e-6}
        pull      {0.15e-6 0 16.0e-6}
        load      {0.6e-6 0.6e-6 0.6e-6}
        hyst      {1.0e-6 3.0e-6 0.13e-6}
        output    {3.0e-6 2.0e-6 0.13e-6}
    }
}

# Ports of the flag cell, in the subcircuit's order
proc flag::ports {} {
    return {vdd vss bor_n hyst vref outp outn}
}

# Gates: name, gate, size role, inputs, output
# The detector's node s is high while the rail is above its threshold, where the PMOS
# pull-up outruns the vref-gated pull-down. Below it, low forces the latch asserted
# through MS2 and MS4 and opens the release path at MR2 and MR4.
# outn asserts the latch by pulling qb low and q high, and outp releases it by pulling
# q low and qb high, so neither write waits for the weak hold inverters to regenerate.
# q is asserted; qb carries the larger load to ground and q a load to the rail. The
# weak pulls on qb and bor_n are gated by vref, so they stay above threshold at rails
# of 0.3 V, where every rail-driven gate is deep in weak inversion, and they lose to
# the latch and the output driver at normal rails. A rail ramped from 0 V therefore
# leaves the latch asserted, and a fall to 0.3 V asserts bor_n within the delay row.
proc flag::gates {} {
    return {
        MDP1 pmos  detect_up   {vss vdd}          dp
        MDP2 pmos  detect_up   {vss dp}           s
        MDN1 nmos  detect_down {vref dn1}         s
        MDN2 nmos  detect_down {vref dn2}         dn1
        MDN3 nmos  detect_down {vref dn3}         dn2
        MDN4 nmos  detect_down {vref vss}         dn3
        XI1  inv   sense       {s}                low
        XI2  inv   logic       {low}              okay
        XP   inv   logic       {outp}             pb
        XN   inv   logic       {outn}             nb
        MS1  nmos  write       {outn vss}         qb
        MS2  nmos  write       {low vss}          qb
        MS3  pmos  write       {nb vdd}           q
        MS4  pmos  write       {okay vdd}         q
        MR1  nmos  write       {outp rn}          q
        MR2  nmos  write       {okay vss}         rn
        MR3  pmos  write       {pb rp}            qb
        MR4  pmos  write       {low vdd}          rp
        XH1  inv   hold        {qb}               q
        XH2  inv   hold        {q}                qb
        MQ1  nmos  pull        {vref qw}          qb
        MQ2  nmos  pull        {vref vss}         qw
        MF1  nmos  weak        {vref fw}          bor_n
        MF2  nmos  weak        {vref vss}         fw
        XCQ  pcap  load        {q}                {}
        XCQB ncap  load        {qb}               {}
        XO1  inv   hyst        {qb}               hyst
        XO2  inv   output      {hyst}             bor_n
    }
}

# Size roles written into the sizes file
proc flag::size {} {
    variable roles
    return $roles
}

# Every device of the flag cell
proc flag::devices {sizes} {
    return [logic::devices [gates] [dict get $sizes flag]]
}
