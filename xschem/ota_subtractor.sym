v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="X@name @pinlist ota_subtractor"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 60 80 80 80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vdda dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
T {inp} -55 -87 0 0 0.2 0.2 {}
T {inn} -55 -47 0 0 0.2 0.2 {}
T {outp} 55 -87 0 1 0.2 0.2 {}
T {outn} 55 -47 0 1 0.2 0.2 {}
T {vcm} -55 -7 0 0 0.2 0.2 {}
T {ibias} -55 33 0 0 0.2 0.2 {}
T {vdda} -55 73 0 0 0.2 0.2 {}
T {vss} 55 73 0 1 0.2 0.2 {}
T {@name} -20 -120 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
