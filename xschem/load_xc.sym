v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {A} -55 -5 0 0 0.15 0.15 {}
T {B} 45 -5 0 0 0.15 0.15 {}
