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
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 80 -60 100 -60 {}
T {vdd} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 80 -40 100 -40 {}
T {vss} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ramp dir=in}
L 4 -80 -60 -100 -60 {}
T {ramp} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=v0 dir=inout}
L 4 80 -20 100 -20 {}
T {v0} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib2 dir=inout}
L 4 80 0 100 0 {}
T {ib2} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=nbias dir=inout}
L 4 80 20 100 20 {}
T {nbias} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=clk dir=out}
L 4 80 40 100 40 {}
T {clk} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=clkb dir=out}
L 4 80 60 100 60 {}
T {clkb} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
