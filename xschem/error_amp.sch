v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -470 0 0 0.3 0.3 {}
T {input pair and mirror} 180 -470 0 0 0.3 0.3 {}
T {output stage} 880 -470 0 0 0.3 0.3 {}
T {compensation} 600 -120 0 0 0.3 0.3 {}
T {wire load estimates} 1300 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 620 -170 0 1 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -170 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1080 -60 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -500 -260 0 1 {name=p6 lab=nbias}
N -500 -400 -20 -400 {}
N -20 -400 320 -400 {}
N 320 -400 960 -400 {}
N -500 340 160 340 {}
N 160 340 480 340 {}
N 480 340 960 340 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 1 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/2: diode for the 10 uA line,
VSG 0.77 V at ss_cold} -320 -350 0 0 0.2 0.2 {}
N -20 -360 -20 -400 {}
N -20 -330 -20 -360 {}
N -20 -300 -20 -260 {}
N -20 -260 80 -260 {}
N 80 -260 80 -330 {}
N 20 -330 80 -330 {}
N 80 -330 280 -330 {}
N -500 -260 -20 -260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -330 0 0 {name=M2 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 10 uA, same unit as M1} 430 -340 0 0 0.2 0.2 {}
N 320 -360 320 -400 {}
N 320 -330 320 -360 {}
N 320 -300 320 -230 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -170 0 0 {name=M3 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/1: tail keeps 0.18 V
at 0.75 V in, ss_cold} -130 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -170 0 1 {name=M4 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {body at vdd keeps the pair
saturated at 0.25 V, ff_hot} 540 -240 0 0 0.2 0.2 {}
N 160 -200 160 -230 {}
N 160 -230 320 -230 {}
N 320 -230 480 -230 {}
N 480 -230 480 -200 {}
N 160 -170 320 -170 {}
N 480 -170 320 -170 {}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l1 lab=vdd}
C {devices/lab_wire.sym} 480 -230 0 0 {name=l2 lab=tail}
N 120 -170 -500 -170 {}
N 520 -170 620 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 270 0 1 {name=M5 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {10/2: VGS 0.45 V at ff_hot,
long for gain} -150 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 270 0 0 {name=M6 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 160 -140 160 200 {}
N 160 200 160 240 {}
N 160 200 320 200 {}
N 320 200 320 270 {}
N 200 270 320 270 {}
N 320 270 440 270 {}
N 160 270 160 300 {}
N 160 300 160 340 {}
N 480 270 480 300 {}
N 480 300 480 340 {}
C {devices/lab_wire.sym} 320 200 0 0 {name=l3 lab=mirror}
N 480 -140 480 -60 {}
N 480 -60 480 160 {}
N 480 160 480 240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -330 0 0 {name=M7 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 uA, twice the unit of M1} 1070 -340 0 0 0.2 0.2 {}
N 960 -360 960 -400 {}
N 960 -330 960 -360 {}
N 920 -330 860 -330 {}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l4 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 270 0 0 {name=M8 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {four loads at four times the current,
no systematic offset} 1070 260 0 0 0.2 0.2 {}
N 960 270 960 300 {}
N 960 300 960 340 {}
N 960 -300 960 -60 {}
N 960 -60 960 240 {}
N 960 -60 1080 -60 {}
N 480 160 860 160 {}
N 860 160 860 270 {}
N 860 270 920 270 {}
C {devices/lab_wire.sym} 860 160 0 0 {name=l5 lab=stage}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
T {1/20, about 7.5 kohm:
zero below the output pole} 500 80 0 0 0.2 0.2 {}
N 480 -60 600 -60 {}
N 600 -60 600 -30 {}
N 580 0 540 0 {}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {16 x 16, about 0.5 pF:
unity gain near 24 MHz} 700 80 0 0 0.2 0.2 {}
N 600 30 600 60 {}
N 600 60 800 60 {}
N 800 60 800 30 {}
C {devices/lab_wire.sym} 800 60 0 0 {name=l7 lab=zero}
N 800 -30 800 -60 {}
N 800 -60 960 -60 {}
C {devices/capa.sym} 1320 -40 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l8 lab=tail}
C {devices/lab_pin.sym} 1320 -10 0 0 {name=l9 lab=vss}
C {devices/capa.sym} 1470 -40 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1470 -70 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 1470 -10 0 0 {name=l11 lab=vss}
C {devices/capa.sym} 1620 -40 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l12 lab=stage}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l13 lab=vss}
C {devices/capa.sym} 1770 -40 0 0 {name=C5 m=1 value=1f}
C {devices/lab_pin.sym} 1770 -70 0 0 {name=l14 lab=zero}
C {devices/lab_pin.sym} 1770 -10 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 1920 -40 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l17 lab=vss}
