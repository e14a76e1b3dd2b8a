# Two-phase clock generator

namespace eval clockgen {
    # Size roles: NMOS width, PMOS width and length (m)
    # The delay stages are long, narrow inverters loaded by MOS capacitors. The stage
    # after each slow node is long as well, which keeps its crowbar current small while
    # its input crosses the threshold slowly.
    variable roles {
        logic   {0.3e-6 0.6e-6 0.13e-6}
        nor2    {0.3e-6 1.0e-6 0.13e-6}
        nor3    {0.3e-6 1.5e-6 0.13e-6}
        driver  {0.6e-6 1.2e-6 0.13e-6}
        slow    {0.15e-6 0.15e-6 3.0e-6}
        damp    {0.15e-6 0.15e-6 0.5e-6}
        hold    {0.15e-6 0.15e-6 0.3e-6}
        gap_cap {1.5e-6 0 1.5e-6}
        advance_cap {0.8e-6 0 0.8e-6}
    }
}

# Ports of the clock generator, in the subcircuit's order
proc clockgen::ports {} {
    return {vdd vss p1 p1b p1a p2 p2b pl clk}
}

# Gates: name, gate, size role, inputs, output
# Phase 1 follows clk high and phase 2 clk low. Each phase starts only once the other,
# delayed by the gap stage, has ended. The advanced phase p1a leads p1 by the advance
# stage at both edges. pl is high from the end of phase 2 until p1a rises, and p1a
# waits for pl to fall, so the latch is reset before the auto-zero switches close.
proc clockgen::gates {} {
    return {
        XI0  inv   logic       {clk}          clkb
        XN1  nor2  nor2        {clkb d2}      q1
        XN2  nor2  nor2        {clk d1}       q2
        XA1  inv   logic       {q1}           q1i
        XA2  nor2  nor2        {q1i pl}       p1an
        XA3  inv   hold        {p1an}         p1ab
        XA4  inv   driver      {p1ab}         p1a
        XV1  inv   slow        {p1a}          v1
        XV2  ncap  advance_cap {v1}           {}
        XV3  inv   damp        {v1}           v2
        XV4  inv   logic       {v2}           v3
        XV5  inv   logic       {v3}           e1
        XB1  inv   logic       {e1}           e1b
        XB2  inv   driver      {e1b}          p1
        XB3  inv   driver      {e1}           p1b
        XD1  inv   slow        {e1}           x1
        XD2  ncap  gap_cap     {x1}           {}
        XD3  inv   slow        {x1}           x2
        XD4  ncap  gap_cap     {x2}           {}
        XD5  inv   damp        {x2}           x3
        XD6  inv   logic       {x3}           d1
        XC1  inv   logic       {q2}           q2i
        XC2  inv   driver      {q2i}          p2
        XC3  inv   driver      {q2}           p2b
        XE1  inv   slow        {q2}           y1
        XE2  ncap  gap_cap     {y1}           {}
        XE3  inv   slow        {y1}           y2
        XE4  ncap  gap_cap     {y2}           {}
        XE5  inv   damp        {y2}           y3
        XE6  inv   logic       {y3}           d2
        XL1  nor3  nor3        {clkb q1 p2}   pln
        XL2  inv   logic       {pln}          pl1
        XL3  inv   damp        {pl1}          pl2
        XL4  inv   logic       {pl2}          pl3
        XL5  inv   driver      {pl3}          pl
    }
}

# Size roles written into the sizes file
proc clockgen::size {} {
    variable roles
    return $roles
}

# Every device of the clock generator
proc clockgen::devices {sizes} {
    return [logic::devices [gates] [dict get $sizes clockgen]]
}
