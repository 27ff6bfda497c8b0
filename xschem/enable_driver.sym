v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist enable_driver"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 165 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=inout}
L 4 -80 0 -60 0 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDL dir=inout}
L 4 -80 40 -60 40 {}
T {VDDL} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDL dir=inout}
L 4 -80 60 -60 60 {}
T {VDL} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=HOLD dir=inout}
L 4 -80 80 -60 80 {}
T {HOLD} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VGB dir=inout}
L 4 -80 100 -60 100 {}
T {VGB} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VCAS dir=inout}
L 4 -80 120 -60 120 {}
T {VCAS} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
L 4 -80 140 -60 140 {}
T {VSS} -55 134 0 0 0.2 0.2 {}
