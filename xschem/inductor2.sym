v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
w=6e-6
s=2.1e-6
d=63e-6
nr_r=1"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 20 20 30 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout}
B 5 27.5 27.5 32.5 32.5 {name=SUB dir=inout}
T {@name} 15 -25 0 0 0.2 0.2 {}
T {d=@d nr_r=@nr_r} 15 -10 0 0 0.2 0.2 {}
