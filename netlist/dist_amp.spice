* dist_amp, netlisted by xschem from xschem/dist_amp.sch (make netlist)
.subckt dist_amp IN OUT EN VDD VDDL VSS

*.PININFO IN:B OUT:B EN:B VDD:B VDDL:B VSS:B
XCIN IN gin cap_cmim w=145.62e-6 l=145.62e-6 m=1
XCOUT dout OUT cap_cmim w=145.62e-6 l=145.62e-6 m=1
XLGH1 gin g1 VSS inductor2 w=14e-6 s=2.1e-6 d=29.37e-6 nr_r=2
XLG1 g1 g2 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLG2 g2 g3 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLG3 g3 g4 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLGH2 g4 gout VSS inductor2 w=14e-6 s=2.1e-6 d=29.37e-6 nr_r=2
XRG gout vgb VSS rppd w=10e-6 l=1.65e-6 m=1 b=0
XLDH1 din d1 VSS inductor2 w=14e-6 s=2.1e-6 d=29.37e-6 nr_r=2
XLD1 d1 d2 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLD2 d2 d3 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLD3 d3 d4 VSS inductor2 w=11e-6 s=2.1e-6 d=22.62e-6 nr_r=3
XLDH2 d4 dout VSS inductor2 w=14e-6 s=2.1e-6 d=29.37e-6 nr_r=2
XRD din vdl VSS rppd w=10e-6 l=1.65e-6 m=1 b=0
XLCH din vdl VSS inductor2 w=4e-6 s=2.1e-6 d=160e-6 nr_r=7
xcell1 g1 d1 vcas VSS gain_cell
XCP1 d1 VSS cap_cmim w=8.64e-6 l=8.64e-6 m=1
xcell2 g2 d2 vcas VSS gain_cell
XCP2 d2 VSS cap_cmim w=8.64e-6 l=8.64e-6 m=1
xcell3 g3 d3 vcas VSS gain_cell
XCP3 d3 VSS cap_cmim w=8.64e-6 l=8.64e-6 m=1
xcell4 g4 d4 vcas VSS gain_cell
XCP4 d4 VSS cap_cmim w=8.64e-6 l=8.64e-6 m=1
xbias VDD vdl hold vgb vcas din VSS bias
xdrv EN VDD VDDL vdl hold vgb vcas VSS enable_driver
XCGB vgb VSS cap_cmim w=145.62e-6 l=145.62e-6 m=1
XCDL1 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDL2 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDL3 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDL4 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDL5 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDL6 vdl VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDD VDD VSS cap_cmim w=70e-6 l=70e-6 m=1
.ends
