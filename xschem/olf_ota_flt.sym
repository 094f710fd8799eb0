v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=inout}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -68 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=inout}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -28 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=inout}
L 4 60 -60 80 -60 {}
T {outp} 20 -68 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=inout}
L 4 60 -20 80 -20 {}
T {outn} 20 -28 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vocm dir=inout}
L 4 -80 20 -60 20 {}
T {vocm} -55 12 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ibias dir=inout}
L 4 -80 60 -60 60 {}
T {ibias} -55 52 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -100 0 -120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {@symname} -40 30 0 0 0.2 0.2 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
