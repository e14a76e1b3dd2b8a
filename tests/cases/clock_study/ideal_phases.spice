* Ideal phases on source breakpoints
* The edges sit at the clock bench's tt_85 times, each 1 ns long and scaled to the rail.
.subckt study_phases vdd vss p1 p1b p1a p2 p2b pl clk
Vu1 u1 0 pulse(0 1 140.13n 1n 1n 470.45n 1u)
Vu1b u1b 0 pulse(1 0 140.04n 1n 1n 470.43n 1u)
Vu1a u1a 0 pulse(0 1 134.95n 1n 1n 466.71n 1u)
Vu2 u2 0 pulse(0 1 645.52n 1n 1n 454.96n 1u)
Vu2b u2b 0 pulse(1 0 645.41n 1n 1n 454.94n 1u)
Vul ul 0 pulse(0 1 102.58n 1n 1n 30.72n 1u)

* scale to the rail
Bp1 p1 vss V = v(vdd,vss) * v(u1)
Bp1b p1b vss V = v(vdd,vss) * v(u1b)
Bp1a p1a vss V = v(vdd,vss) * v(u1a)
Bp2 p2 vss V = v(vdd,vss) * v(u2)
Bp2b p2b vss V = v(vdd,vss) * v(u2b)
Bpl pl vss V = v(vdd,vss) * v(ul)
.ends
