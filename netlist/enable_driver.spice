* enable_driver, netlisted by xschem from xschem/enable_driver.sch (make netlist)
.subckt enable_driver EN VDD VDDL VDL HOLD VGB VCAS VSS

*.PININFO EN:B VDD:B VDDL:B VDL:B HOLD:B VGB:B VCAS:B VSS:B
XMI1 enb EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI2 enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML1 xa EN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XML2 xb enb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XML3 xa xb VDDL VDDL sg13_hv_pmos w=1u l=1u ng=1 m=1
XML4 xb xa VDDL VDDL sg13_hv_pmos w=1u l=1u ng=1 m=1
XMB1P b1 xa VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 m=1
XMB1N b1 xa VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMB2P b2 b1 VDDL VDDL sg13_hv_pmos w=14u l=0.45u ng=2 m=1
XMB2N b2 b1 VSS VSS sg13_hv_nmos w=7u l=0.45u ng=1 m=1
XMB3P b3 b2 VDDL VDDL sg13_hv_pmos w=62u l=0.45u ng=7 m=1
XMB3N b3 b2 VSS VSS sg13_hv_nmos w=31u l=0.45u ng=4 m=1
XMB4P hg b3 VDDL VDDL sg13_hv_pmos w=280u l=0.45u ng=28 m=1
XMB4N hg b3 VSS VSS sg13_hv_nmos w=140u l=0.45u ng=14 m=1
XMH1P holdb xa VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH1N holdb xa VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH2P HOLD holdb VDDL VDDL sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMH2N HOLD holdb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMH3P holdd HOLD VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH3N holdd HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP2 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP3 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP4 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP5 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP6 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP7 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP8 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP9 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP10 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMP11 VDL hg VDDL VDDL sg13_hv_pmos w=390u l=0.45u ng=39 m=1
XMK1 k1 k1 VDDL VDDL sg13_hv_pmos w=2u l=4u ng=1 m=1
XMK2 kb k1 VDDL VDDL sg13_hv_pmos w=2u l=4u ng=1 m=1
XQK1 kb kb VSS VSS npn13G2 Nx=1
XQK2_1 k1 kb ke VSS npn13G2 Nx=1
XQK2_2 k1 kb ke VSS npn13G2 Nx=1
XQK2_3 k1 kb ke VSS npn13G2 Nx=1
XQK2_4 k1 kb ke VSS npn13G2 Nx=1
XQK2_5 k1 kb ke VSS npn13G2 Nx=1
XQK2_6 k1 kb ke VSS npn13G2 Nx=1
XQK2_7 k1 kb ke VSS npn13G2 Nx=1
XQK2_8 k1 kb ke VSS npn13G2 Nx=1
XRK ke VSS VSS rppd w=1e-6 l=206.59e-6 m=1 b=0
XMK3 ks VSS VDDL VDDL sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMK4 kn k1 VDDL VDDL sg13_hv_pmos w=2u l=4u ng=1 m=1
XMK5 kn kn VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMK6 ks kn VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMK7 k1 ks VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMK8 kg k1 VDDL VDDL sg13_hv_pmos w=24u l=4u ng=12 m=1
XMK9 kg kg VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMK10 kg HOLD VGB VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XRKA VDDL vk VSS rppd w=0.5e-6 l=218e-6 m=1 b=0
XRKB vk VSS VSS rppd w=0.5e-6 l=262.23e-6 m=1 b=0
XMK11 gn k1 VDDL VDDL sg13_hv_pmos w=2u l=4u ng=1 m=1
XMK12 gn gn vk VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XCK1 gn VSS cap_cmim w=26e-6 l=26e-6 m=1
XMK13 kf gn VCAS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMK14 kf holdd VDDL VDDL sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XMK15 ks2 kn VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMK16 VCAS HOLD ks2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK17 kf VSS VDDL VDDL sg13_hv_pmos w=0.3u l=10u ng=1 m=1
.ends
