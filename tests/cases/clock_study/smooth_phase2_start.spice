* Ideal phases with the start of phase 2 off breakpoints
* p2 rising is a steep tanh function of a 60 ns ramp. Every other edge is on a source
* breakpoint.
.subckt study_phases vdd vss p1 p1b p1a p2 p2b pl clk
Vr1 r1 0 pulse(0 1 101n 60n 1n 480n 1u)
Vr2 r2 0 pulse(0 1 601n 60n 1n 480n 1u)
Vck ck 0 pulse(0 1 100n 2n 2n 498n 1u)
Vck2 ck2 0 pulse(0 1 103n 2n 2n 498n 1u)

* p2 rises near 646 ns
Bu2 u2 0 V = (1 - v(ck)) * 0.5 * (1 + tanh((v(r2) - 0.75) / 0.004))
Vu1a u1a 0 pulse(0 1 134.95n 1n 1n 466.71n 1u)
Vu1 u1 0 pulse(0 1 140.13n 1n 1n 470.45n 1u)
Vul ul 0 pulse(0 1 102.58n 1n 1n 30.72n 1u)

* scale to the rail
Bp1 p1 vss V = v(vdd,vss) * v(u1)
Bp1b p1b vss V = v(vdd,vss) * (1 - v(u1))
Bp1a p1a vss V = v(vdd,vss) * v(u1a)
Bp2 p2 vss V = v(vdd,vss) * v(u2)
Bp2b p2b vss V = v(vdd,vss) * (1 - v(u2))
Bpl pl vss V = v(vdd,vss) * v(ul)
.ends
