* Leaner clock generator of 54 transistors, schematic netlist
* Written by write_lean_clockgen.py; the advance stage is one 0.15/0.5 um inverter.
.subckt study_phases vdd vss p1 p1b p1a p2 p2b pl clk
XI0_N0 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XI0_P0 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1_N0 q1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1_P0 N1_m0 clkb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1_N1 q1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1_P1 q1 d2 N1_m0 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN2_N0 q2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2_P0 N2_m0 clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN2_N1 q2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2_P1 q2 d1 N2_m0 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XA1_N0 q1i q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA1_P0 q1i q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XA2_N0 p1an q1i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA2_P0 A2_m0 q1i vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XA2_N1 p1an pl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA2_P1 p1an pl A2_m0 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XA3_N0 p1ab p1an vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XA3_P0 p1ab p1an vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XA4_N0 p1a p1ab vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XA4_P0 p1a p1ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XV1_N0 a1 p1a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XV1_P0 a1 p1a vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XB1_N0 e1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB1_P0 e1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XB2_N0 p1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XB2_P0 p1 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XB3_N0 p1b e1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XB3_P0 p1b e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XD1_N0 x1 e1 vss vss sg13_lv_nmos w=0.15u l=3.0u ng=1 m=1
XD1_P0 x1 e1 vdd vdd sg13_lv_pmos w=0.15u l=3.0u ng=1 m=1
XD2 vss x1 vss vss sg13_lv_nmos w=2.5u l=2.5u ng=1 m=1
XD3_N0 d1 x1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XD3_P0 d1 x1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XC1_N0 q2i q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1_P0 q2i q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XC2_N0 p2 q2i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XC2_P0 p2 q2i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XC3_N0 p2b q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XC3_P0 p2b q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XE1_N0 y1 q2 vss vss sg13_lv_nmos w=0.15u l=3.0u ng=1 m=1
XE1_P0 y1 q2 vdd vdd sg13_lv_pmos w=0.15u l=3.0u ng=1 m=1
XE2 vss y1 vss vss sg13_lv_nmos w=2.5u l=2.5u ng=1 m=1
XE3_N0 d2 y1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XE3_P0 d2 y1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XL1_N0 pln clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1_P0 L1_m0 clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XL1_N1 pln q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1_P1 L1_m1 q1 L1_m0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XL1_N2 pln p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1_P2 pln p2 L1_m1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XL2_N0 pl1 pln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2_P0 pl1 pln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL3_N0 pl pl1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XL3_P0 pl pl1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends
