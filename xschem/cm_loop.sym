v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=NB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INA dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=VBL dir=out}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
T {@symname} -20 -70 0 0 0.25 0.25 {}
T {@name} -20 -45 0 0 0.2 0.2 {}
T {VDD} -55 -65 0 0 0.15 0.15 {}
T {VSS} -55 -45 0 0 0.15 0.15 {}
T {EN} -55 -25 0 0 0.15 0.15 {}
T {NB} -55 -5 0 0 0.15 0.15 {}
T {INA} -55 15 0 0 0.15 0.15 {}
T {INB} -55 35 0 0 0.15 0.15 {}
T {VBL} -55 55 0 0 0.15 0.15 {}
