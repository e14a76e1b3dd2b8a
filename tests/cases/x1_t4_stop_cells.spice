* Comparator and clock generator for the stop case, extracted by Magic (signoff extract) from the layout of commit c00d998, with the coupling capacitors removed by hand
.subckt brownout_comparator vdd vss outp outn vtap vref p1 p1b p1a p2 p2b pl
X0 net_23_46_70_3 net_24_26_30_26 vss rhigh l=39.61u w=0.5u
X1 a2 p2 vref vss sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X2 net_25_06_70_3 net_25_86_30_26 vss rhigh l=39.61u w=0.5u
X3 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2153n ps=0.7658m w=1u l=1u pre_layout=0
X4 in1p a1 cap_cmim l=5.72u w=5.72u
X5 net_25_06_70_3 net_24_26_30_26 vss rhigh l=39.61u w=0.5u
X6 net_29_86_70_3 net_29_06_30_26 vss rhigh l=39.61u w=0.5u
X7 in2p out1p cap_cmim l=4.95u w=4.95u
X8 in2n out1n cap_cmim l=4.95u w=4.95u
X9 in1p a1 cap_cmim l=5.72u w=5.72u
X10 net_31_46_70_3 net_30_66_30_26 vss rhigh l=39.61u w=0.5u
X11 a1 p1b vref vdd sg13_lv_pmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X12 x2_sn out2p x2_tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X13 net_28_26_70_3 net_29_06_30_26 vss rhigh l=39.61u w=0.5u
X14 net_29_86_70_3 net_30_66_30_26 vss rhigh l=39.61u w=0.5u
X15 a1 p1 vref vss sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X16 out1p x1_pbias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X17 out1p p1a in1n vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X18 out2n in2p x1_tail2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X19 x1_tail1 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X20 x2_qn x2_qp vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X21 x2_qp x2_qn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X22 in1p a1 cap_cmim l=5.72u w=5.72u
X23 net_17_06_70_3 net_17_86_30_26 vss rhigh l=39.61u w=0.5u
X24 net_17_06_70_3 net_16_26_30_26 vss rhigh l=39.61u w=0.5u
X25 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u pre_layout=0
X26 net_23_46_70_3 net_22_66_30_26 vss rhigh l=39.61u w=0.5u
X27 x1_pbias x1_pbias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X28 outp x2_bp vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X29 x1_nbias x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X30 a1 p2b vtap vdd sg13_lv_pmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X31 x2_qp x2_qn x2_sp vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X32 x2_clkb pl vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X33 x2_sn x2_clkb vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X34 in2p out1p cap_cmim l=4.95u w=4.95u
X35 net_21_86_70_3 net_22_66_30_26 vss rhigh l=39.61u w=0.5u
X36 a1 p2 vtap vss sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X37 x2_bp x2_qp vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X38 x1_tail1 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X39 out2p x1_pbias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X40 x2_qn x2_qp x2_sn vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X41 in1n a2 cap_cmim l=5.72u w=5.72u
X42 net_28_26_70_3 net_27_46_30_26 vss rhigh l=39.61u w=0.5u
X43 out1n p1a in1p vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X44 out2p in2n x1_tail2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X45 out2p p1a in2n vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X46 x1_tail1 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X47 in1n a2 cap_cmim l=5.72u w=5.72u
X48 in1n a2 cap_cmim l=5.72u w=5.72u
X49 out2n x1_pbias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X50 x2_sp x2_clkb vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X51 out2p in2n x1_tail2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X52 x1_tail1 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X53 out1n x1_pbias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X54 x2_bn x2_qn vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X55 x1_pbias x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X56 net_15_46_70_3 net_16_26_30_26 vss rhigh l=39.61u w=0.5u
X57 x2_sp out2n x2_tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X58 x1_tail2 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X59 x2_bp x2_qp vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X60 net_21_86_70_3 net_21_06_30_26 vss rhigh l=39.61u w=0.5u
X61 out2n p1a in2p vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X62 x2_qp x2_clkb vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X63 net_20_26_70_3 net_21_06_30_26 vss rhigh l=39.61u w=0.5u
X64 out1p in1n x1_tail1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X65 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u pre_layout=0
X66 x1_tail2 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X67 net_26_66_70_3 net_27_46_30_26 vss rhigh l=39.61u w=0.5u
X68 out1n in1p x1_tail1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X69 x2_tail x2_clkb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X70 net_26_66_70_3 net_25_86_30_26 vss rhigh l=39.61u w=0.5u
X71 out2n in2p x1_tail2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X72 x2_clkb pl vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X73 a2 p1b vtap vdd sg13_lv_pmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X74 x2_qn x2_clkb vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X75 in1p a1 cap_cmim l=5.72u w=5.72u
X76 net_31_46_70_3 x1_nbias vss rhigh l=39.61u w=0.5u
X77 a2 p1 vtap vss sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X78 outn x2_bn vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X79 outn x2_bn vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X80 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u pre_layout=0
X81 x1_tail2 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X82 net_15_46_70_3 vdd vss rhigh l=39.61u w=0.5u
X83 out1p in1n x1_tail1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X84 x2_bn x2_qn vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X85 in1n a2 cap_cmim l=5.72u w=5.72u
X86 out1n in1p x1_tail1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X87 x1_tail2 x1_nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X88 net_18_66_70_3 net_19_46_30_26 vss rhigh l=39.61u w=0.5u
X89 in2n out1n cap_cmim l=4.95u w=4.95u
X90 net_18_66_70_3 net_17_86_30_26 vss rhigh l=39.61u w=0.5u
X91 net_20_26_70_3 net_19_46_30_26 vss rhigh l=39.61u w=0.5u
X92 a2 p2b vref vdd sg13_lv_pmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X93 outp x2_bp vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Rfloat0 net_15_46_30_69 0 1e15
Rfloat1 net_16_26_30_69 0 1e15
Rfloat2 net_17_06_30_69 0 1e15
Rfloat3 net_17_86_30_69 0 1e15
Rfloat4 net_18_66_30_69 0 1e15
Rfloat5 net_19_46_30_69 0 1e15
Rfloat6 net_20_26_30_69 0 1e15
Rfloat7 net_21_06_30_69 0 1e15
Rfloat8 net_21_86_30_69 0 1e15
Rfloat9 net_22_66_30_69 0 1e15
Rfloat10 net_23_46_30_69 0 1e15
Rfloat11 net_24_26_30_69 0 1e15
Rfloat12 net_25_06_30_69 0 1e15
Rfloat13 net_25_86_30_69 0 1e15
Rfloat14 net_26_66_30_69 0 1e15
Rfloat15 net_27_46_30_69 0 1e15
Rfloat16 net_28_26_30_69 0 1e15
Rfloat17 net_29_06_30_69 0 1e15
Rfloat18 net_29_86_30_69 0 1e15
Rfloat19 net_30_66_30_69 0 1e15
Rfloat20 net_31_46_30_69 0 1e15
Rfloat21 net_32_26_30_69 0 1e15
.ends brownout_comparator
* clock generator
.subckt brownout_clockgen vdd vss p1 p1b p1a p2 p2b pl clk
X0 q2i q2 vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X1 p1b e1 vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X2 pl pl1 vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X3 pl1 pln vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X4 p1ab p1an vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0
X5 q2 d1 xn2_m vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 v1 p1a vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X7 p1 e1b vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X8 pln q1 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X9 xn2_m clk vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 e1b e1 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X11 pln p2 xl1_m2 vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X12 xl1_m2 q1 xl1_m1 vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X13 q1 d2 xn1_m vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 q1i q1 vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X15 vss v1 vss vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.11251n ps=0.42444m w=0.8u l=0.8u pre_layout=0
X16 d2 y1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X17 q2 d1 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X18 xn1_m clkb vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X19 p2b q2 vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X20 vss y1 vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=2.5u pre_layout=0
X21 pln clkb vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X22 pl pl1 vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X23 xl1_m1 clkb vdd vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X24 e1 v1 vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X25 vss x1 vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=2.5u pre_layout=0
X26 q1 clkb vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X27 e1b e1 vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X28 x1 e1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X29 p1an q1i vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X30 p1a p1ab vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X31 pln p2 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X32 p1ab p1an vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0
X33 pl1 pln vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X34 p2b q2 vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X35 q2 clk vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X36 v1 p1a vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X37 p1 e1b vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X38 p2 q2i vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X39 clkb clk vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X40 q1i q1 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X41 p1a p1ab vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X42 y1 q2 vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X43 d2 y1 vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X44 p1an pl xa2_m vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X45 q2i q2 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X46 d1 x1 vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X47 e1 v1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X48 clkb clk vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X49 xa2_m q1i vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X50 x1 e1 vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X51 p2 q2i vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X52 y1 q2 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X53 q1 d2 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X54 p1b e1 vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X55 d1 x1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X56 p1an pl vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends brownout_clockgen
