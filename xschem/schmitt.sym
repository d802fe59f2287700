v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vdd dir=inout}
L 4 80 -70 100 -70 {}
T {vdd} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vss dir=inout}
L 4 80 -50 100 -50 {}
T {vss} 75 -56 0 1 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ramp dir=in}
L 4 -80 -70 -100 -70 {}
T {ramp} -75 -76 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=v0 dir=inout}
L 4 80 -30 100 -30 {}
T {v0} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib2 dir=inout}
L 4 80 -10 100 -10 {}
T {ib2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=nbias dir=inout}
L 4 80 10 100 10 {}
T {nbias} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=clk dir=out}
L 4 80 30 100 30 {}
T {clk} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=clkb dir=out}
L 4 80 50 100 50 {}
T {clkb} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=threshold dir=out}
L 4 80 70 100 70 {}
T {threshold} 75 64 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
