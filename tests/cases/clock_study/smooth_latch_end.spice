* Ideal phases with the end of the latch phase off breakpoints
* pl falling and p1a and p1 rising are steep tanh functions of a 60 ns ramp. p2 rises
* on a source breakpoint.
.subckt study_phases vdd vss p1 p1b p1a p2 p2b pl clk
Vr1 r1 0 pulse(0 1 101n 60n 1n 480n 1u)
Vr2 r2 0 pulse(0 1 601n 60n 1n 480n 1u)
Vck ck 0 pulse(0 1 100n 2n 2n 498n 1u)
Vck2 ck2 0 pulse(0 1 103n 2n 2n 498n 1u)

* p1a rises near 134.5 ns and p1 near 139.8 ns
Vu2 u2 0 pulse(0 1 645.5n 1n 1n 454.5n 1u)
Bu1a u1a 0 V = v(ck) * 0.5 * (1 + tanh((v(r1) - 0.5575) / 0.004))
Bu1 u1 0 V = v(ck2) * 0.5 * (1 + tanh((v(r1) - 0.6467) / 0.004))
Bul ul 0 V = v(ck) * 0.5 * (1 - tanh((v(r1) - 0.5575) / 0.004)) * (1 - v(u2))

* scale to the rail
Bp1 p1 vss V = v(vdd,vss) * v(u1)
Bp1b p1b vss V = v(vdd,vss) * (1 - v(u1))
Bp1a p1a vss V = v(vdd,vss) * v(u1a)
Bp2 p2 vss V = v(vdd,vss) * v(u2)
Bp2b p2b vss V = v(vdd,vss) * (1 - v(u2))
Bpl pl vss V = v(vdd,vss) * v(ul)
.ends
