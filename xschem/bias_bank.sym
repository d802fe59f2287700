v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vdd dir=inout}
L 4 80 -80 100 -80 {}
T {vdd} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vss dir=inout}
L 4 80 -60 100 -60 {}
T {vss} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=in}
L 4 -80 -80 -100 -80 {}
T {iref} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ifs dir=in}
L 4 -80 -60 -100 -60 {}
T {ifs} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
L 4 -80 -40 -100 -40 {}
T {vref} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib2 dir=out}
L 4 80 -40 100 -40 {}
T {ib2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ib3 dir=out}
L 4 80 -20 100 -20 {}
T {ib3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bias_ok dir=out}
L 4 80 0 100 0 {}
T {bias_ok} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=nb1 dir=inout}
L 4 80 20 100 20 {}
T {nb1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=nb2 dir=inout}
L 4 80 40 100 40 {}
T {nb2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=nb3 dir=inout}
L 4 80 60 100 60 {}
T {nb3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=i0 dir=out}
L 4 80 80 100 80 {}
T {i0} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
