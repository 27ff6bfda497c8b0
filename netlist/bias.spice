* bias, netlisted by xschem from xschem/bias.sch (make netlist)
.subckt bias VDD VDL HOLD VGB VCAS VLINE VSS

*.PININFO VDD:B VDL:B HOLD:B VGB:B VCAS:B VLINE:B VSS:B
XP1 c1 c1 VDL VDL sg13_hv_pmos w=100u l=1u ng=10 m=1
XP2 b c1 VDL VDL sg13_hv_pmos w=100u l=1u ng=10 m=1
XQ1_1 b b VSS VSS npn13G2 Nx=1
XQ1_2 b b VSS VSS npn13G2 Nx=1
XQ1_3 b b VSS VSS npn13G2 Nx=1
XQ1_4 b b VSS VSS npn13G2 Nx=1
XQ1_5 b b VSS VSS npn13G2 Nx=1
XQ1_6 b b VSS VSS npn13G2 Nx=1
XQ1_7 b b VSS VSS npn13G2 Nx=1
XQ1_8 b b VSS VSS npn13G2 Nx=1
XQ1_9 b b VSS VSS npn13G2 Nx=1
XQ1_10 b b VSS VSS npn13G2 Nx=1
XQ1_11 b b VSS VSS npn13G2 Nx=1
XQ1_12 b b VSS VSS npn13G2 Nx=1
XQ2_1 c1 b e2 VSS npn13G2 Nx=1
XQ2_2 c1 b e2 VSS npn13G2 Nx=1
XQ2_3 c1 b e2 VSS npn13G2 Nx=1
XQ2_4 c1 b e2 VSS npn13G2 Nx=1
XQ2_5 c1 b e2 VSS npn13G2 Nx=1
XQ2_6 c1 b e2 VSS npn13G2 Nx=1
XQ2_7 c1 b e2 VSS npn13G2 Nx=1
XQ2_8 c1 b e2 VSS npn13G2 Nx=1
XQ2_9 c1 b e2 VSS npn13G2 Nx=1
XQ2_10 c1 b e2 VSS npn13G2 Nx=1
XQ2_11 c1 b e2 VSS npn13G2 Nx=1
XQ2_12 c1 b e2 VSS npn13G2 Nx=1
XQ2_13 c1 b e2 VSS npn13G2 Nx=1
XQ2_14 c1 b e2 VSS npn13G2 Nx=1
XQ2_15 c1 b e2 VSS npn13G2 Nx=1
XQ2_16 c1 b e2 VSS npn13G2 Nx=1
XQ2_17 c1 b e2 VSS npn13G2 Nx=1
XQ2_18 c1 b e2 VSS npn13G2 Nx=1
XQ2_19 c1 b e2 VSS npn13G2 Nx=1
XQ2_20 c1 b e2 VSS npn13G2 Nx=1
XQ2_21 c1 b e2 VSS npn13G2 Nx=1
XQ2_22 c1 b e2 VSS npn13G2 Nx=1
XQ2_23 c1 b e2 VSS npn13G2 Nx=1
XQ2_24 c1 b e2 VSS npn13G2 Nx=1
XQ2_25 c1 b e2 VSS npn13G2 Nx=1
XQ2_26 c1 b e2 VSS npn13G2 Nx=1
XQ2_27 c1 b e2 VSS npn13G2 Nx=1
XQ2_28 c1 b e2 VSS npn13G2 Nx=1
XQ2_29 c1 b e2 VSS npn13G2 Nx=1
XQ2_30 c1 b e2 VSS npn13G2 Nx=1
XQ2_31 c1 b e2 VSS npn13G2 Nx=1
XQ2_32 c1 b e2 VSS npn13G2 Nx=1
XQ2_33 c1 b e2 VSS npn13G2 Nx=1
XQ2_34 c1 b e2 VSS npn13G2 Nx=1
XQ2_35 c1 b e2 VSS npn13G2 Nx=1
XQ2_36 c1 b e2 VSS npn13G2 Nx=1
XQ2_37 c1 b e2 VSS npn13G2 Nx=1
XQ2_38 c1 b e2 VSS npn13G2 Nx=1
XQ2_39 c1 b e2 VSS npn13G2 Nx=1
XQ2_40 c1 b e2 VSS npn13G2 Nx=1
XQ2_41 c1 b e2 VSS npn13G2 Nx=1
XQ2_42 c1 b e2 VSS npn13G2 Nx=1
XQ2_43 c1 b e2 VSS npn13G2 Nx=1
XQ2_44 c1 b e2 VSS npn13G2 Nx=1
XQ2_45 c1 b e2 VSS npn13G2 Nx=1
XQ2_46 c1 b e2 VSS npn13G2 Nx=1
XQ2_47 c1 b e2 VSS npn13G2 Nx=1
XQ2_48 c1 b e2 VSS npn13G2 Nx=1
XQ2_49 c1 b e2 VSS npn13G2 Nx=1
XQ2_50 c1 b e2 VSS npn13G2 Nx=1
XQ2_51 c1 b e2 VSS npn13G2 Nx=1
XQ2_52 c1 b e2 VSS npn13G2 Nx=1
XQ2_53 c1 b e2 VSS npn13G2 Nx=1
XQ2_54 c1 b e2 VSS npn13G2 Nx=1
XQ2_55 c1 b e2 VSS npn13G2 Nx=1
XQ2_56 c1 b e2 VSS npn13G2 Nx=1
XQ2_57 c1 b e2 VSS npn13G2 Nx=1
XQ2_58 c1 b e2 VSS npn13G2 Nx=1
XQ2_59 c1 b e2 VSS npn13G2 Nx=1
XQ2_60 c1 b e2 VSS npn13G2 Nx=1
XQ2_61 c1 b e2 VSS npn13G2 Nx=1
XQ2_62 c1 b e2 VSS npn13G2 Nx=1
XQ2_63 c1 b e2 VSS npn13G2 Nx=1
XQ2_64 c1 b e2 VSS npn13G2 Nx=1
XQ2_65 c1 b e2 VSS npn13G2 Nx=1
XQ2_66 c1 b e2 VSS npn13G2 Nx=1
XQ2_67 c1 b e2 VSS npn13G2 Nx=1
XQ2_68 c1 b e2 VSS npn13G2 Nx=1
XQ2_69 c1 b e2 VSS npn13G2 Nx=1
XQ2_70 c1 b e2 VSS npn13G2 Nx=1
XQ2_71 c1 b e2 VSS npn13G2 Nx=1
XQ2_72 c1 b e2 VSS npn13G2 Nx=1
XQ2_73 c1 b e2 VSS npn13G2 Nx=1
XQ2_74 c1 b e2 VSS npn13G2 Nx=1
XQ2_75 c1 b e2 VSS npn13G2 Nx=1
XQ2_76 c1 b e2 VSS npn13G2 Nx=1
XQ2_77 c1 b e2 VSS npn13G2 Nx=1
XQ2_78 c1 b e2 VSS npn13G2 Nx=1
XQ2_79 c1 b e2 VSS npn13G2 Nx=1
XQ2_80 c1 b e2 VSS npn13G2 Nx=1
XQ2_81 c1 b e2 VSS npn13G2 Nx=1
XQ2_82 c1 b e2 VSS npn13G2 Nx=1
XQ2_83 c1 b e2 VSS npn13G2 Nx=1
XQ2_84 c1 b e2 VSS npn13G2 Nx=1
XQ2_85 c1 b e2 VSS npn13G2 Nx=1
XQ2_86 c1 b e2 VSS npn13G2 Nx=1
XQ2_87 c1 b e2 VSS npn13G2 Nx=1
XQ2_88 c1 b e2 VSS npn13G2 Nx=1
XQ2_89 c1 b e2 VSS npn13G2 Nx=1
XQ2_90 c1 b e2 VSS npn13G2 Nx=1
XQ2_91 c1 b e2 VSS npn13G2 Nx=1
XQ2_92 c1 b e2 VSS npn13G2 Nx=1
XQ2_93 c1 b e2 VSS npn13G2 Nx=1
XQ2_94 c1 b e2 VSS npn13G2 Nx=1
XQ2_95 c1 b e2 VSS npn13G2 Nx=1
XQ2_96 c1 b e2 VSS npn13G2 Nx=1
XR1 e2 VSS VSS rppd w=2e-6 l=3.87e-6 m=1 b=0
XP6 s HOLD VDL VDL sg13_hv_pmos w=1u l=1u ng=1 m=1
XP14 VDL s VDL VDL sg13_hv_pmos w=10u l=2u ng=1 m=1
XN4 s ns VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1
XN5 c1 s VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XP7 holdb HOLD VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN6 holdb HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP8 c1 holdb VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN7 s HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN8 b HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN16 ns HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP4 ns c1 VDL VDL sg13_hv_pmos w=100u l=1u ng=10 m=1
XN1 ns ns VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XN2 vgi ns VSS VSS sg13_hv_nmos w=20u l=1u ng=5 m=1
XP3 dr c1 VDL VDL sg13_hv_pmos w=420u l=1u ng=42 m=1
XMR1_1 xr vgi VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 m=1
XMR1_2 xr vgi VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 m=1
XMR2_1 dr VCAS xr VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 m=1
XMR2_2 dr VCAS xr VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 m=1
XN11 VDD dr vgi VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRI vgi VGB VSS rppd w=1e-6 l=7.42e-6 m=1 b=0
XN14 dr dr dc VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN15 dc dc vgi VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRA VLINE t VSS rppd w=1e-6 l=28.02e-6 m=1 b=0
XRB t VSS VSS rppd w=1e-6 l=189.08e-6 m=1 b=0
XP10 gp gp t t sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN12 gp ns VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1 m=1
XP11 n11 gp VCAS VCAS sg13_hv_pmos w=30u l=0.45u ng=3 m=1
XN13 n11 holdb VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XP5 np5 c1 VDL VDL sg13_hv_pmos w=300u l=1u ng=30 m=1
XP13 VCAS HOLD np5 VCAS sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XN17 np5 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP12 gp holdb VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
