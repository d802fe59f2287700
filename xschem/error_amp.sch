v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from error_amp.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -270 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {20/2: diode for the 10 uA line, VSG 0.77 V at ss_cold} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {tail 10 uA, same unit as M1} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {40/1: tail keeps 0.18 V at 0.75 V in, ss_cold} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=stage}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {body at vdd keeps the pair saturated at 0.25 V, ff_hot} 1870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
T {10/2: VGS 0.45 V at ff_hot, long for gain} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 lab=stage}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {20 uA, twice the unit of M1} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M8 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=stage}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {four loads at four times the current, no systematic offset} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l33 lab=zero}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l34 lab=stage}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l35 lab=vss}
T {1/20, about 7.5 kohm: zero below the output pole} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l36 lab=out}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l37 lab=zero}
T {16 x 16, about 0.5 pF: unity gain near 24 MHz} 1870 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 260 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l39 lab=vss}
C {devices/capa.sym} 3000 260 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l40 lab=mirror}
C {devices/lab_pin.sym} 3000 290 0 1 {name=l41 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 0 490 0 1 {name=l42 lab=stage}
C {devices/lab_pin.sym} 0 550 0 1 {name=l43 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=C5 m=1 value=1f}
C {devices/lab_pin.sym} 600 490 0 1 {name=l44 lab=zero}
C {devices/lab_pin.sym} 600 550 0 1 {name=l45 lab=vss}
C {devices/capa.sym} 1200 520 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l47 lab=vss}
