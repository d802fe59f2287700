v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -470 0 0 0.3 0.3 {}
T {input pair and mirror} 180 -470 0 0 0.3 0.3 {}
T {gain stage} 800 -470 0 0 0.3 0.3 {}
T {output gate, held low while bias_ok is low or the reset switch is on} 1230 -470 0 0 0.3 0.3 {}
T {reset inverter, run is low while the reset switch is on} 1130 380 0 0 0.3 0.3 {}
T {wire load estimates} 2500 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 620 -170 0 1 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -170 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -500 -260 0 1 {name=p5 lab=nbias}
C {devices/ipin.sym} 1480 -330 0 0 {name=p6 lab=bias_ok}
C {devices/ipin.sym} 1140 190 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 2350 -120 0 0 {name=p8 lab=out}
N -500 -400 -20 -400 {}
N -20 -400 320 -400 {}
N 320 -400 860 -400 {}
N 860 -400 1270 -400 {}
N 1270 -400 1550 -400 {}
N 1550 -400 1830 -400 {}
N 1830 -400 2070 -400 {}
N -500 340 160 340 {}
N 160 340 480 340 {}
N 480 340 860 340 {}
N 860 340 1270 340 {}
N 1270 340 1550 340 {}
N 1550 340 1670 340 {}
N 1670 340 2070 340 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 1 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/2: diode for the 10 uA line} -320 -350 0 0 0.2 0.2 {}
N -20 -360 -20 -400 {}
N -20 -330 -20 -360 {}
N -20 -300 -20 -260 {}
N -20 -260 80 -260 {}
N 80 -260 80 -330 {}
N 20 -330 80 -330 {}
N 80 -330 280 -330 {}
N -500 -260 -20 -260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -330 0 0 {name=M2 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 40 uA, four units of M1,
for speed and a small offset} 430 -350 0 0 0.2 0.2 {}
N 320 -360 320 -400 {}
N 320 -330 320 -360 {}
N 320 -300 320 -230 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -170 0 0 {name=M3 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16/1: small offset, and little kick
into ea_out when the ramp resets} -180 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -170 0 1 {name=M4 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 160 -200 160 -230 {}
N 160 -230 320 -230 {}
N 320 -230 480 -230 {}
N 480 -230 480 -200 {}
C {devices/lab_wire.sym} 480 -230 0 0 {name=l1 lab=tail}
N 160 -170 320 -170 {}
N 480 -170 320 -170 {}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l2 lab=vdd}
N 120 -170 -500 -170 {}
N 520 -170 620 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 270 0 1 {name=M5 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 270 0 0 {name=M6 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 160 -140 160 200 {}
N 160 200 160 240 {}
N 160 200 320 200 {}
N 320 200 320 270 {}
N 200 270 320 270 {}
N 320 270 440 270 {}
C {devices/lab_wire.sym} 320 200 0 0 {name=l3 lab=mirror}
N 160 270 160 300 {}
N 160 300 160 340 {}
N 480 270 480 300 {}
N 480 300 480 340 {}
N 480 -140 480 160 {}
N 480 160 480 240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -330 0 0 {name=M7 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 uA, the loads' current} 970 -340 0 0 0.2 0.2 {}
N 860 -360 860 -400 {}
N 860 -330 860 -360 {}
N 820 -330 760 -330 {}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l4 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 270 0 0 {name=M8 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches the loads at their current,
no systematic offset} 970 255 0 0 0.2 0.2 {}
N 860 270 860 300 {}
N 860 300 860 340 {}
N 480 160 760 160 {}
N 760 160 760 270 {}
N 760 270 820 270 {}
C {devices/lab_wire.sym} 760 160 0 0 {name=l5 lab=stage}
N 860 -300 860 -20 {}
N 860 -20 860 240 {}
N 860 -20 1190 -20 {}
N 1190 -20 1510 -20 {}
C {devices/lab_wire.sym} 1190 -20 0 0 {name=l6 lab=decision}
N 1190 -20 1190 -330 {}
N 1190 -330 1230 -330 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 130 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 190 1210 190 {}
N 1230 130 1210 130 {}
N 1210 130 1210 190 {}
N 1210 190 1210 250 {}
N 1210 250 1230 250 {}
N 1270 130 1270 100 {}
N 1270 100 1270 70 {}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l7 lab=vdd}
N 1270 250 1270 280 {}
N 1270 280 1270 340 {}
N 1270 160 1270 180 {}
N 1270 180 1270 220 {}
N 1270 180 1510 180 {}
C {devices/lab_wire.sym} 1510 180 0 0 {name=l8 lab=run}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -330 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic uses pfet_01v8 at L 0.15,
full swing only} 1280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1530 -330 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1810 -330 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1270 -360 1270 -400 {}
N 1270 -330 1270 -360 {}
N 1550 -360 1550 -400 {}
N 1550 -330 1550 -360 {}
N 1830 -360 1830 -400 {}
N 1830 -330 1830 -360 {}
N 1510 -330 1480 -330 {}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l9 lab=bias_ok}
N 1790 -330 1760 -330 {}
C {devices/lab_pin.sym} 1760 -330 0 0 {name=l10 lab=run}
N 1270 -300 1270 -260 {}
N 1270 -260 1550 -260 {}
N 1550 -300 1550 -260 {}
N 1550 -260 1830 -260 {}
N 1830 -300 1830 -260 {}
N 1550 -260 1550 -120 {}
N 1550 -120 1550 -50 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 -20 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series, widened by half} 1690 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 80 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias_ok low holds out low,
whatever the decision is} 1690 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 180 0 0 {name=M18 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {so a stalled oscillator can
never hold pwm high} 1690 170 0 0 0.2 0.2 {}
N 1550 10 1550 50 {}
N 1550 110 1550 150 {}
N 1550 180 1550 210 {}
N 1550 210 1550 340 {}
N 1550 -20 1670 -20 {}
N 1550 80 1670 80 {}
N 1670 -20 1670 80 {}
N 1670 80 1670 340 {}
N 1480 80 1510 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -190 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next inverter and 20 fF} 2190 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -50 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1550 -120 1990 -120 {}
C {devices/lab_wire.sym} 1990 -120 0 0 {name=l11 lab=out_b}
N 2030 -190 1990 -190 {}
N 1990 -190 1990 -120 {}
N 1990 -120 1990 -50 {}
N 1990 -50 2030 -50 {}
N 2070 -160 2070 -120 {}
N 2070 -120 2070 -80 {}
N 2070 -120 2350 -120 {}
N 2070 -190 2070 -220 {}
N 2070 -220 2070 -400 {}
N 2070 -50 2070 -20 {}
N 2070 -20 2070 340 {}
C {devices/capa.sym} 2520 -40 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 2520 -10 0 0 {name=l13 lab=vss}
C {devices/capa.sym} 2670 -40 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 2670 -70 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 2670 -10 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 2820 -40 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l16 lab=stage}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=l17 lab=vss}
C {devices/capa.sym} 2970 -40 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 2970 -70 0 0 {name=l18 lab=decision}
C {devices/lab_pin.sym} 2970 -10 0 0 {name=l19 lab=vss}
C {devices/capa.sym} 3120 -40 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 3120 -70 0 0 {name=l20 lab=out_b}
C {devices/lab_pin.sym} 3120 -10 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 3270 -40 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 3270 -70 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 3270 -10 0 0 {name=l23 lab=vss}
