* bias, netlisted by xschem from xschem/bias.sch (make netlist)
.subckt bias VDD VDL HOLD VGB VCAS VLINE VSS

*.PININFO VDD:B VDL:B HOLD:B VGB:B VCAS:B VLINE:B VSS:B
XP1 c1 c1 VDL VDL sg13_hv_pmos w=50u l=0.5u ng=10 m=1
XP2 b c1 VDL VDL sg13_hv_pmos w=50u l=0.5u ng=10 m=1
XQ1 b b VSS VSS npn13G2 Nx=1
XQ2_1 c1 b e2 VSS npn13G2 Nx=1
XQ2_2 c1 b e2 VSS npn13G2 Nx=1
XQ2_3 c1 b e2 VSS npn13G2 Nx=1
XQ2_4 c1 b e2 VSS npn13G2 Nx=1
XQ2_5 c1 b e2 VSS npn13G2 Nx=1
XQ2_6 c1 b e2 VSS npn13G2 Nx=1
XQ2_7 c1 b e2 VSS npn13G2 Nx=1
XQ2_8 c1 b e2 VSS npn13G2 Nx=1
XR1 e2 VSS VSS rppd w=2e-6 l=3.87e-6 m=1 b=0
XP6 s HOLD VDL VDL sg13_hv_pmos w=1u l=1u ng=1 m=1
XN4 s ns VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XN5 c1 s VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XP7 holdb HOLD VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN6 holdb HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP8 c1 holdb VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN7 s HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN8 b HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN9 VGB HOLD VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XP9 VCAS holdb h VDL sg13_hv_pmos w=10u l=0.45u ng=1 m=1
XRH1 VDL h VSS rppd w=1e-6 l=85.4e-6 m=1 b=0
XRH2 h VSS VSS rppd w=1e-6 l=125.6e-6 m=1 b=0
XP4 ns c1 VDL VDL sg13_hv_pmos w=50u l=0.5u ng=10 m=1
XN1 ns ns VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XN2 VGB ns VSS VSS sg13_hv_nmos w=20u l=1u ng=5 m=1
XP3 dr c1 VDL VDL sg13_hv_pmos w=215u l=0.5u ng=43 m=1
XMR1 xr VGB VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2 m=1
XMR2 dr VCAS xr VSS sg13_lv_nmos w=11u l=0.13u ng=2 m=1
XN11 VDD dr VGB VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XN14 dr dr dc VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN15 dc dc VGB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRA VLINE t VSS rppd w=1e-6 l=28.02e-6 m=1 b=0
XRB t VSS VSS rppd w=1e-6 l=189.08e-6 m=1 b=0
XP10 gp gp t t sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN12 gp ns VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1 m=1
XP11 VSS gp VCAS VCAS sg13_hv_pmos w=30u l=0.45u ng=3 m=1
XP5 VCAS c1 VDL VDL sg13_hv_pmos w=150u l=0.5u ng=30 m=1
XP12 gp holdb VDL VDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
