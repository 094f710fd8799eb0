v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ib_lna dir=inout}
L 4 60 -40 80 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_eq dir=inout}
L 4 60 0 80 0 {}
B 5 77.5 37.5 82.5 42.5 {name=ib_bq dir=inout}
L 4 60 40 80 40 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {ib_lna} 20 -48 0 0 0.15 0.15 {}
T {ib_eq} 20 -8 0 0 0.15 0.15 {}
T {ib_bq} 20 32 0 0 0.15 0.15 {}
