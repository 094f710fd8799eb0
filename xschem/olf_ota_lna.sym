v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=inout}
L 4 -100 40 -80 40 {}
T {inn} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
L 4 80 -40 100 -40 {}
T {outp} 45 -46 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=inout}
L 4 80 40 100 40 {}
T {outn} 45 34 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vocm dir=inout}
L 4 -100 0 -80 0 {}
T {vocm} -75 -6 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=ibias dir=inout}
L 4 -40 80 -40 100 {}
T {ibias} -37 62 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 3 -78 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 3 62 0 0 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
