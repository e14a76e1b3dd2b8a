* Weak-loop flag latch of this release, with the 16 um pull on qb, as lines for the extracted monitor
Xh1 x4_q x4_qb vdd vdd sg13_lv_pmos w=0.15u l=2u
Xh2 x4_q x4_qb vss vss sg13_lv_nmos w=0.15u l=2u
Xh3 x4_qb x4_q vdd vdd sg13_lv_pmos w=0.15u l=2u
Xh4 x4_qb x4_q vss vss sg13_lv_nmos w=0.15u l=2u
Xi1 x4_pb outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xi2 x4_pb outp vss vss sg13_lv_nmos w=0.3u l=0.13u
Xi3 x4_nb outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xi4 x4_nb outn vss vss sg13_lv_nmos w=0.3u l=0.13u
Xs1 x4_qb outn vss vss sg13_lv_nmos w=1u l=0.13u
Xs2 x4_qb x4_low vss vss sg13_lv_nmos w=1u l=0.13u
Xs3 x4_q x4_nb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xs4 x4_q x4_okay vdd vdd sg13_lv_pmos w=1u l=0.13u
Xr1 x4_q outp x4_xr_m vss sg13_lv_nmos w=1u l=0.13u
Xr2 x4_xr_m x4_okay vss vss sg13_lv_nmos w=1u l=0.13u
Xr3 x4_qb x4_pb x4_rp vdd sg13_lv_pmos w=1u l=0.13u
Xr4 x4_rp x4_low vdd vdd sg13_lv_pmos w=1u l=0.13u
Xc1 vss x4_qb vss vss sg13_lv_nmos w=0.6u l=0.6u
Xc2 vdd x4_q vdd vdd sg13_lv_pmos w=0.6u l=0.6u
Xq1 x4_qb vref x4_qw vss sg13_lv_nmos w=0.15u l=16u
Xq2 x4_qw vref vss vss sg13_lv_nmos w=0.15u l=16u
