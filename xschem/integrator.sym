v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ctl dir=in}
L 4 -80 -50 -100 -50 {}
T {ctl} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ctlb dir=in}
L 4 -80 -30 -100 -30 {}
T {ctlb} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib3 dir=inout}
L 4 80 -10 100 -10 {}
T {ib3} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ramp dir=out}
L 4 80 10 100 10 {}
T {ramp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=v0 dir=inout}
L 4 80 30 100 30 {}
T {v0} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=nbias dir=inout}
L 4 80 50 100 50 {}
T {nbias} 75 44 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
