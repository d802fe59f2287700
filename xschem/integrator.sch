v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from integrator.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=ctlb}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} -400 -270 0 0 {name=p6 lab=ramp}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=v0}
C {devices/iopin.sym} -400 -210 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=sink}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2.5 uA, a quarter of the nbias diode} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=sink}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=sink}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=cascode}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=sink}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=cascode}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=cascode}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {1/6: drops 1.14 to 1.32 V at 2.5 uA} 1870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 lab=steer}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=cascode}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l19 lab=ib3}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vdd}
T {8/1: keeps ib3 0.45 V below vdd at ss_cold} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=ctl}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l23 lab=steer}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=vdd}
T {a switch while ctl is low} 3070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=v0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=ctlb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=steer}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
