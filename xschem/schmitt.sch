v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA2 steering IB2 into the top of R2 or into its tap} -1000 -520 0 0 0.3 0.3 {}
T {R2 as sixteen equal units, tapped four units above v0} -1060 230 0 0 0.3 0.3 {}
T {bias} 160 -520 0 0 0.3 0.3 {}
T {OTA1 input pair and mirror} 400 -520 0 0 0.3 0.3 {}
T {OTA1 second stage} 1080 -520 0 0 0.3 0.3 {}
T {output inverters} 1540 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1300 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1300 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 870 -170 0 1 {name=p3 lab=ramp}
C {devices/iopin.sym} -1300 160 0 1 {name=p4 lab=v0}
C {devices/iopin.sym} -1300 -330 0 1 {name=p5 lab=ib2}
C {devices/iopin.sym} 0 -260 0 1 {name=p6 lab=nbias}
C {devices/opin.sym} 2450 -60 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 1980 80 0 0 {name=p8 lab=clkb}
C {devices/opin.sym} 40 220 0 0 {name=p9 lab=threshold}
N -1300 -440 230 -440 {}
N 230 -440 570 -440 {}
N 570 -440 1210 -440 {}
N 1210 -440 1570 -440 {}
N 1570 -440 2120 -440 {}
N -1300 340 410 340 {}
N 410 340 730 340 {}
N 730 340 1210 340 {}
N 1210 340 1570 340 {}
N 1570 340 2120 340 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -330 0 1 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/2: diode for the 10 uA line} -90 -350 0 0 0.2 0.2 {}
N 230 -360 230 -440 {}
N 230 -330 230 -360 {}
N 230 -300 230 -260 {}
N 230 -260 330 -260 {}
N 330 -260 330 -330 {}
N 270 -330 330 -330 {}
N 330 -330 530 -330 {}
N 0 -260 230 -260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -330 0 0 {name=M2 W=30 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 15 uA, one and a half units of M1} 680 -340 0 0 0.2 0.2 {}
N 570 -360 570 -440 {}
N 570 -330 570 -360 {}
N 570 -300 570 -230 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 -170 0 0 {name=M3 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16/1: offset of about 1.5 mV sigma,
was 8 mV of peak spread at 6/0.5} 110 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -170 0 1 {name=M4 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 410 -200 410 -230 {}
N 410 -230 570 -230 {}
N 570 -230 730 -230 {}
N 730 -230 730 -200 {}
C {devices/lab_wire.sym} 730 -230 0 0 {name=l1 lab=tail}
N 410 -170 570 -170 {}
N 730 -170 570 -170 {}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l2 lab=quiet_well}
N 770 -170 870 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 430 270 0 1 {name=M5 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {3/2: short loads keep the mirror pole fast,
so supply ripple barely moves the trip time} 110 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 710 270 0 0 {name=M6 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 410 -140 410 200 {}
N 410 200 410 240 {}
N 410 200 570 200 {}
N 570 200 570 270 {}
N 450 270 570 270 {}
N 570 270 690 270 {}
C {devices/lab_wire.sym} 570 200 0 0 {name=l3 lab=mirror}
N 410 270 410 300 {}
N 410 300 410 340 {}
N 730 270 730 300 {}
N 730 300 730 340 {}
N 730 -140 730 160 {}
N 730 160 730 240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1190 -330 0 0 {name=M7 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA, half the unit of M1} 1330 -340 0 0 0.2 0.2 {}
N 1210 -360 1210 -440 {}
N 1210 -330 1210 -360 {}
N 1170 -330 1110 -330 {}
C {devices/lab_pin.sym} 1110 -330 0 0 {name=l4 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 270 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/0.5: small gate on the stage node,
at the loads' current density} 1330 260 0 0 0.2 0.2 {}
N 1210 270 1210 300 {}
N 1210 300 1210 340 {}
N 1210 -300 1210 -60 {}
N 1210 -60 1210 240 {}
N 730 160 1110 160 {}
N 1110 160 1110 270 {}
N 1110 270 1170 270 {}
C {devices/lab_wire.sym} 1110 160 0 0 {name=l5 lab=stage}
N 1210 -60 1490 -60 {}
C {devices/lab_wire.sym} 1490 -60 0 0 {name=l6 lab=decision}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -130 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic uses pfet_01v8 at L 0.15,
full swing only} 1690 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 10 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trips well below half the supply, so the
decision node has less to rise} 1690 0 0 0 0.2 0.2 {}
N 1530 -130 1490 -130 {}
N 1490 -130 1490 -60 {}
N 1490 -60 1490 10 {}
N 1490 10 1530 10 {}
N 1570 -100 1570 -60 {}
N 1570 -60 1570 -20 {}
N 1570 -130 1570 -160 {}
N 1570 -160 1570 -440 {}
N 1570 10 1570 40 {}
N 1570 40 1570 340 {}
N 1570 -60 1950 -60 {}
N 1950 -60 2040 -60 {}
N 1950 -60 1950 80 {}
N 1950 80 1980 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -130 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives OTA2 and the hold driver} 2240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 10 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2080 -130 2040 -130 {}
N 2040 -130 2040 -60 {}
N 2040 -60 2040 10 {}
N 2040 10 2080 10 {}
N 2120 -100 2120 -60 {}
N 2120 -60 2120 -20 {}
N 2120 -130 2120 -160 {}
N 2120 -160 2120 -440 {}
N 2120 10 2120 40 {}
N 2120 40 2120 340 {}
N 2120 -60 2450 -60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -270 0 1 {name=M13 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {on while the ramp charges,
VH = v0 + IB2 R2} -270 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -930 -270 0 0 {name=M14 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {on during reset,
VL = v0 + IB2 R2/4} -1150 -240 0 0 0.2 0.2 {}
N -1300 -330 -910 -330 {}
N -910 -330 -300 -330 {}
N -910 -300 -910 -330 {}
N -300 -300 -300 -330 {}
N -910 -270 -600 -270 {}
N -300 -270 -600 -270 {}
C {devices/lab_pin.sym} -600 -270 0 0 {name=l7 lab=quiet_well}
N -950 -270 -1000 -270 {}
C {devices/lab_pin.sym} -1000 -270 0 0 {name=l8 lab=clkb}
N -260 -270 -220 -270 {}
C {devices/lab_pin.sym} -220 -270 0 1 {name=l9 lab=clk}
N -910 -240 -910 -170 {}
C {devices/lab_wire.sym} -910 -170 0 0 {name=l10 lab=tap}
N -1000 -140 -1000 -170 {}
N -1000 -170 -910 -170 {}
N -910 -170 -820 -170 {}
N -820 -170 -820 -140 {}
N -640 -140 -640 -170 {}
N -640 -170 -460 -170 {}
N -460 -170 -460 -140 {}
N 310 -170 370 -170 {}
C {sky130_fd_pr/res_high_po.sym} -1000 130 2 1 {name=R1 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
T {2.85/4.22: 625 ohm unit, 10 kohm in sixteen} -1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 50 2 1 {name=R2 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1000 -30 2 1 {name=R3 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1000 -110 2 1 {name=R4 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -820 -110 0 0 {name=R5 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -820 -30 0 0 {name=R6 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -820 50 0 0 {name=R7 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -820 130 0 0 {name=R8 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 130 2 1 {name=R9 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 50 2 1 {name=R10 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 -30 2 1 {name=R11 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 -110 2 1 {name=R12 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -460 -110 0 0 {name=R13 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -460 -30 0 0 {name=R14 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -460 50 0 0 {name=R15 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -460 130 0 0 {name=R16 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
N -1000 -80 -1000 -60 {}
N -1000 0 -1000 20 {}
N -1000 80 -1000 100 {}
N -820 -80 -820 -60 {}
N -820 0 -820 20 {}
N -820 80 -820 100 {}
N -640 -80 -640 -60 {}
N -640 0 -640 20 {}
N -640 80 -640 100 {}
N -460 -80 -460 -60 {}
N -460 0 -460 20 {}
N -460 80 -460 100 {}
N -1020 -110 -1020 -30 {}
N -1020 -30 -1020 50 {}
N -1020 50 -1020 130 {}
N -840 -110 -840 -30 {}
N -840 -30 -840 50 {}
N -840 50 -840 130 {}
N -660 -110 -660 -30 {}
N -660 -30 -660 50 {}
N -660 50 -660 130 {}
N -480 -110 -480 -30 {}
N -480 -30 -480 50 {}
N -480 50 -480 130 {}
C {devices/lab_pin.sym} -1020 -110 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -840 -110 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -660 -110 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -480 -110 0 0 {name=l14 lab=vss}
N -1300 160 -1000 160 {}
N -820 160 -820 190 {}
N -820 190 -640 190 {}
N -640 190 -640 160 {}
N -460 160 -300 160 {}
N -300 -240 -300 160 {}
N -300 160 0 160 {}
N 0 160 310 160 {}
N 310 160 310 -170 {}
N 0 160 0 220 {}
N 0 220 40 220 {}
T {well filter} 2480 -520 0 0 0.3 0.3 {}
T {wells on a filtered copy of vdd: vdd ripple on
the wells reached the threshold through the pair's
gate-to-body capacitance and OTA2's junctions} 420 -100 0 0 0.2 0.2 {}
T {the steering wells share the
pair's filtered well} -760 -230 0 0 0.2 0.2 {}
T {0.35/34: about 34 kohm, as long as R0.
The wells draw no current} 2520 -410 0 1 0.2 0.2 {}
T {30 x 30: about 1.8 pF, pole
near 2.6 MHz} 2520 -235 0 1 0.2 0.2 {}
N 2120 -440 2600 -440 {}
N 2120 340 2600 340 {}
N 2600 -440 2600 -360 {}
N 2600 -300 2600 -240 {}
N 2600 -240 2600 -210 {}
N 2600 -150 2600 340 {}
N 2580 -330 2540 -330 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -330 0 0 {name=R17 W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -180 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 2600 -240 0 0 {name=l15 lab=quiet_well}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=l16 lab=vss}
