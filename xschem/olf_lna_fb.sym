v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=inout}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=inout}
L 4 -120 40 -100 40 {}
B 5 117.5 -62.5 122.5 -57.5 {name=sum_p dir=inout}
L 4 100 -60 120 -60 {}
B 5 117.5 -22.5 122.5 -17.5 {name=sum_n dir=inout}
L 4 100 -20 120 -20 {}
B 5 117.5 17.5 122.5 22.5 {name=oa_p dir=inout}
L 4 100 20 120 20 {}
B 5 117.5 57.5 122.5 62.5 {name=oa_n dir=inout}
L 4 100 60 120 60 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=r2p1 dir=inout}
L 4 -80 -100 -80 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=r2p2 dir=inout}
L 4 -60 -100 -60 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=r2p3 dir=inout}
L 4 -40 -100 -40 -80 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=r2p4 dir=inout}
L 4 -20 -100 -20 -80 {}
B 5 17.5 -102.5 22.5 -97.5 {name=r2n1 dir=inout}
L 4 20 -100 20 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=r2n2 dir=inout}
L 4 40 -100 40 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=r2n3 dir=inout}
L 4 60 -100 60 -80 {}
B 5 77.5 -102.5 82.5 -97.5 {name=r2n4 dir=inout}
L 4 80 -100 80 -80 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -95 -75 0 0 0.2 0.2 {}
T {inp} -95 -48 0 0 0.15 0.15 {}
T {inn} -95 32 0 0 0.15 0.15 {}
T {sum_p} 95 -68 0 1 0.15 0.15 {}
T {sum_n} 95 -28 0 1 0.15 0.15 {}
T {oa_p} 95 12 0 1 0.15 0.15 {}
T {oa_n} 95 52 0 1 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {r2p1..4} -85 -78 0 0 0.12 0.12 {}
T {r2n1..4} 15 -78 0 0 0.12 0.12 {}
