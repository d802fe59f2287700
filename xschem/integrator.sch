v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode gate bias} -300 -600 0 0 0.3 0.3 {}
T {The gate sits one long pfet diode's drop below vdd, so the cascode's
VSG tracks the diode's over process and temperature. A gate taken
from a resistor left ib3 only 0.35 V below vdd at ss_cold with 3.6 uA.} -300 -560 0 0 0.2 0.2 {}
T {output cascode} 560 -480 0 0 0.3 0.3 {}
T {OTA3 pair, steered hard by the Schmitt state} 440 100 0 0 0.3 0.3 {}
T {The pair sits below the cascode, so the cascode carries IB3 in both states.
At release the ramp and v0 are at the same level, so the steer node
need not move and the ramp starts at once.} 440 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -460 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 360 -150 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} 900 -150 0 1 {name=p4 lab=ctlb}
C {devices/iopin.sym} 1000 -400 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} 1000 50 0 0 {name=p6 lab=ramp}
C {devices/iopin.sym} 1000 0 0 0 {name=p7 lab=v0}
C {devices/iopin.sym} -300 -330 0 1 {name=p8 lab=nbias}
N -300 -460 20 -460 {}
N 20 -460 260 -460 {}
N -300 260 20 260 {}
N 20 260 260 260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=M1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2.5 uA, a quarter of the nbias diode} -270 -385 0 0 0.2 0.2 {}
N 20 -360 20 -460 {}
N 20 -330 20 -360 {}
N -300 -330 -20 -330 {}
N 20 -300 20 120 {}
N 20 120 20 160 {}
N 20 120 140 120 {}
N 140 120 140 190 {}
C {devices/lab_wire.sym} 140 120 0 0 {name=l1 lab=sink}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 190 0 1 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 190 20 220 {}
N 20 220 20 260 {}
N 60 190 140 190 {}
N 140 190 220 190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 190 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 260 190 260 220 {}
N 260 220 260 260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -330 0 1 {name=M4 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/6: drops 1.14 to 1.32 V at 2.5 uA} 390 -385 0 0 0.2 0.2 {}
N 260 -360 260 -460 {}
N 260 -330 260 -360 {}
N 260 -300 260 -260 {}
N 260 -260 260 160 {}
N 260 -260 340 -260 {}
N 340 -260 340 -330 {}
N 300 -330 340 -330 {}
N 340 -330 580 -330 {}
C {devices/lab_wire.sym} 580 -330 0 0 {name=l2 lab=cascode}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -330 0 0 {name=M5 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8/1: keeps ib3 0.45 V below vdd at ss_cold} 800 -340 0 0 0.2 0.2 {}
N 620 -360 620 -400 {}
N 620 -400 1000 -400 {}
N 620 -330 740 -330 {}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l3 lab=vdd}
N 620 -300 620 -220 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -150 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {a switch while ctl is low} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 1 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 460 -180 460 -220 {}
N 460 -220 620 -220 {}
N 620 -220 780 -220 {}
N 780 -220 780 -180 {}
C {devices/lab_wire.sym} 780 -220 0 0 {name=l4 lab=steer}
N 460 -150 620 -150 {}
N 780 -150 620 -150 {}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l5 lab=vdd}
N 360 -150 420 -150 {}
N 820 -150 900 -150 {}
N 460 -120 460 50 {}
N 460 50 1000 50 {}
N 780 -120 780 0 {}
N 780 0 1000 0 {}
