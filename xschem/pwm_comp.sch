v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -470 0 0 0.3 0.3 {}
T {input pair and mirror} 180 -470 0 0 0.3 0.3 {}
T {gain stage} 800 -470 0 0 0.3 0.3 {}
T {output gate, held low while bias_ok is low, the reset switch is on or the latch is cleared} 2030 -470 0 0 0.3 0.3 {}
T {reset inverter, run is low while the reset switch is on} 1130 380 0 0 0.3 0.3 {}
T {wire load estimates} 3600 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 620 -170 0 1 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -170 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -500 -260 0 1 {name=p5 lab=nbias}
C {devices/ipin.sym} 2280 -330 0 0 {name=p6 lab=bias_ok}
C {devices/ipin.sym} 1140 190 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 3450 -120 0 0 {name=p8 lab=out}
N -500 -400 -20 -400 {}
N -20 -400 320 -400 {}
N 320 -400 860 -400 {}
N 860 -400 1270 -400 {}
N -500 340 160 340 {}
N 160 340 480 340 {}
N 860 340 1270 340 {}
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
N 760 160 760 270 {}
N 760 270 820 270 {}
C {devices/lab_wire.sym} 760 160 0 0 {name=l5 lab=stage}
N 860 -300 860 -20 {}
N 860 -20 860 240 {}
N 860 -20 1190 -20 {}
C {devices/lab_wire.sym} 1190 -20 0 0 {name=l6 lab=decision}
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
C {sky130_fd_pr/pfet_01v8.sym} 2050 -330 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic uses pfet_01v8 at L 0.15,
full swing only} 2080 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -330 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2610 -330 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2070 -360 2070 -400 {}
N 2070 -330 2070 -360 {}
N 2350 -360 2350 -400 {}
N 2350 -330 2350 -360 {}
N 2630 -360 2630 -400 {}
N 2630 -330 2630 -360 {}
N 2310 -330 2280 -330 {}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l9 lab=bias_ok}
N 2590 -330 2560 -330 {}
C {devices/lab_pin.sym} 2560 -330 0 0 {name=l10 lab=run}
N 2070 -300 2070 -260 {}
N 2070 -260 2350 -260 {}
N 2350 -300 2350 -260 {}
N 2350 -260 2630 -260 {}
N 2630 -300 2630 -260 {}
N 2350 -260 2350 -120 {}
N 2350 -120 2350 -50 {}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -20 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, twice the unit width} 2490 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2330 80 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias_ok low holds out low,
whatever the decision is} 2490 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2330 180 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {so a stalled oscillator can
never hold pwm high} 2490 170 0 0 0.2 0.2 {}
N 2350 10 2350 50 {}
N 2350 110 2350 150 {}
N 2350 -20 2470 -20 {}
N 2350 80 2470 80 {}
N 2470 -20 2470 80 {}
N 2280 80 2310 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -190 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next inverter and 20 fF} 3290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -50 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 3090 -120 0 0 {name=l11 lab=out_b}
N 3130 -190 3090 -190 {}
N 3090 -190 3090 -120 {}
N 3090 -120 3090 -50 {}
N 3090 -50 3130 -50 {}
N 3170 -160 3170 -120 {}
N 3170 -120 3170 -80 {}
N 3170 -120 3450 -120 {}
N 3170 -190 3170 -220 {}
N 3170 -220 3170 -400 {}
N 3170 -50 3170 -20 {}
N 3170 -20 3170 340 {}
C {devices/capa.sym} 3620 -40 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 3620 -70 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 3620 -10 0 0 {name=l13 lab=vss}
C {devices/capa.sym} 3770 -40 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 3770 -70 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 3770 -10 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 3920 -40 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 3920 -70 0 0 {name=l16 lab=stage}
C {devices/lab_pin.sym} 3920 -10 0 0 {name=l17 lab=vss}
C {devices/capa.sym} 4070 -40 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 4070 -70 0 0 {name=l18 lab=decision}
C {devices/lab_pin.sym} 4070 -10 0 0 {name=l19 lab=vss}
C {devices/capa.sym} 4220 -40 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 4220 -70 0 0 {name=l20 lab=out_b}
C {devices/lab_pin.sym} 4220 -10 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 4370 -40 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 4370 -70 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 4370 -10 0 0 {name=l23 lab=vss}
T {armed latch} 1380 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 270 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 160 700 160 {}
N 700 160 760 160 {}
N 700 160 700 240 {}
N 700 270 700 300 {}
N 700 300 700 340 {}
N 480 340 700 340 {}
N 700 340 860 340 {}
N 620 270 660 270 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l24 lab=clk}
T {preset, 0.42/1: holds stage low while clk is high,
so that the first decision of each cycle is a fresh one.
Weak, so that stage falls in about 6 ns, inside the
9 ns reset at ff_hot, and kicks ea_out little} 520 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -330 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -330 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -190 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -90 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -330 1420 -360 {}
N 1420 -360 1420 -400 {}
N 1580 -330 1580 -360 {}
N 1580 -360 1580 -400 {}
N 1420 -300 1420 -260 {}
N 1420 -260 1580 -260 {}
N 1580 -300 1580 -260 {}
N 1580 -260 1580 -240 {}
N 1580 -240 1580 -220 {}
N 1580 -160 1580 -120 {}
N 1580 -60 1580 340 {}
N 1580 -190 1640 -190 {}
N 1580 -90 1640 -90 {}
N 1640 -190 1640 -90 {}
N 1640 -90 1640 340 {}
N 1190 -20 1190 -190 {}
N 1190 -190 1190 -330 {}
N 1190 -190 1540 -190 {}
N 1190 -330 1380 -330 {}
N 1500 -330 1540 -330 {}
N 1500 -90 1540 -90 {}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l25 lab=armed}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l26 lab=armed}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -330 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -330 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -190 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -90 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 -330 1700 -360 {}
N 1700 -360 1700 -400 {}
N 1860 -330 1860 -360 {}
N 1860 -360 1860 -400 {}
N 1700 -300 1700 -260 {}
N 1700 -260 1860 -260 {}
N 1860 -300 1860 -260 {}
N 1860 -260 1860 -240 {}
N 1860 -240 1860 -220 {}
N 1860 -160 1860 -120 {}
N 1860 -60 1860 340 {}
N 1860 -190 1920 -190 {}
N 1860 -90 1920 -90 {}
N 1920 -190 1920 -90 {}
N 1920 -90 1920 340 {}
N 1580 -240 1780 -240 {}
N 1780 -240 1780 -330 {}
N 1780 -330 1820 -330 {}
N 1780 -240 1780 -190 {}
N 1780 -190 1820 -190 {}
N 1270 180 1740 180 {}
N 1740 180 2310 180 {}
N 1740 180 1740 -90 {}
N 1740 -90 1820 -90 {}
N 1620 -330 1660 -330 {}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l27 lab=run}
C {devices/lab_wire.sym} 1680 -240 0 0 {name=l28 lab=armed_b}
C {devices/lab_wire.sym} 1510 180 0 0 {name=l8 lab=run}
T {0.42/0.15 on decision, to
load it little, and 1/0.15
elsewhere: armed is set
during the reset and cleared
after the decision has taken
pwm low, so it times no edge} 1310 5 0 0 0.2 0.2 {}
N 1860 -240 1990 -240 {}
N 1990 -240 1990 280 {}
N 1990 280 2310 280 {}
C {devices/lab_wire.sym} 1960 -240 0 0 {name=l29 lab=armed}
C {sky130_fd_pr/pfet_01v8.sym} 2890 -330 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2910 -330 2910 -360 {}
N 2910 -360 2910 -400 {}
N 2910 -300 2910 -260 {}
N 2630 -260 2910 -260 {}
N 2840 -330 2870 -330 {}
C {devices/lab_pin.sym} 2840 -330 0 0 {name=l30 lab=armed}
C {sky130_fd_pr/nfet_01v8.sym} 2330 280 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2350 210 2350 250 {}
N 2350 310 2350 340 {}
N 2350 180 2470 180 {}
N 2350 280 2470 280 {}
N 2470 80 2470 180 {}
N 2470 180 2470 280 {}
N 2470 280 2470 340 {}
N 1190 -20 2010 -20 {}
N 2010 -20 2310 -20 {}
N 2010 -20 2010 -330 {}
N 2010 -330 2030 -330 {}
N 2350 -120 3090 -120 {}
N 1270 -400 1420 -400 {}
N 1420 -400 1580 -400 {}
N 1580 -400 1700 -400 {}
N 1700 -400 1860 -400 {}
N 1860 -400 2070 -400 {}
N 2070 -400 2350 -400 {}
N 2350 -400 2630 -400 {}
N 2630 -400 2910 -400 {}
N 2910 -400 3170 -400 {}
N 1270 340 1580 340 {}
N 1580 340 1640 340 {}
N 1640 340 1860 340 {}
N 1860 340 1920 340 {}
N 1920 340 2350 340 {}
N 2350 340 2470 340 {}
N 2470 340 3170 340 {}
C {devices/capa.sym} 4520 -40 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 4520 -70 0 0 {name=l31 lab=armed}
C {devices/lab_pin.sym} 4520 -10 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 4670 -40 0 0 {name=C8 m=1 value=2f}
C {devices/lab_pin.sym} 4670 -70 0 0 {name=l33 lab=armed_b}
C {devices/lab_pin.sym} 4670 -10 0 0 {name=l34 lab=vss}
T {set side: run at the foot of the stack, so that the release
cannot pull armed down through the stack's inner node} 1560 430 0 0 0.2 0.2 {}
