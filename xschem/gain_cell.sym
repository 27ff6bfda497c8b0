v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist gain_cell"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
L 4 -80 0 -60 0 {}
T {G} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=inout}
L 4 -80 20 -60 20 {}
T {D} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VCAS dir=inout}
L 4 -80 40 -60 40 {}
T {VCAS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
