v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=c_p dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=c_n dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=on dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=off dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
T {@symname} -35 -55 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
T {c_p} -35 -25 0 0 0.15 0.15 {}
T {c_n} 10 -25 0 0 0.15 0.15 {}
T {on} -35 -5 0 0 0.15 0.15 {}
T {off} -35 15 0 0 0.15 0.15 {}
T {vss} 10 15 0 0 0.15 0.15 {}
