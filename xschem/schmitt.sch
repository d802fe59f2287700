v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from schmitt.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ramp}
C {devices/iopin.sym} -400 -330 0 0 {name=p4 lab=v0}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ib2}
C {devices/iopin.sym} -400 -270 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} -400 -240 0 0 {name=p7 lab=clk}
C {devices/opin.sym} -400 -210 0 0 {name=p8 lab=clkb}
C {devices/opin.sym} -400 -180 0 0 {name=p9 lab=threshold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {20/2: diode for the 10 uA line} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=30 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {tail 15 uA, one and a half units of M1} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=threshold}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {16/1: offset of about 1.5 mV sigma, was 8 mV of peak spread at 6/0.5} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=stage}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=ramp}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
T {3/2: short loads keep the mirror pole fast, so supply ripple barely moves the trip time} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 lab=stage}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=decision}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {5 uA, half the unit of M1} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=decision}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=stage}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {1/0.5: small gate on the stage node, at the loads' current density} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l33 lab=clkb}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 lab=decision}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l36 lab=vdd}
T {logic uses pfet_01v8 at L 0.15, full swing only} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l37 lab=clkb}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l38 lab=decision}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l40 lab=vss}
T {trips well below half the supply, so the decision node has less to rise} 1870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l41 lab=clk}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l42 lab=clkb}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l44 lab=vdd}
T {drives OTA2 and the hold driver} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l45 lab=clk}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M13 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 lab=threshold}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 lab=ib2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {on while the ramp charges, VH = v0 + IB2 R2} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M14 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l53 lab=tap}
C {devices/lab_pin.sym} 580 520 0 0 {name=l54 lab=clkb}
C {devices/lab_pin.sym} 620 490 0 1 {name=l55 lab=ib2}
C {devices/lab_pin.sym} 620 520 0 1 {name=l56 lab=vdd}
T {on during reset, VL = v0 + IB2 R2/4} 670 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=R1 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l57 lab=r2_1}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l58 lab=v0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l59 lab=vss}
T {2.85/4.22: 625 ohm unit, 10 kohm in sixteen} 1270 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R2 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l60 lab=r2_2}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l61 lab=r2_1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 520 0 0 {name=R3 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 550 0 1 {name=l63 lab=r2_3}
C {devices/lab_pin.sym} 2400 490 0 1 {name=l64 lab=r2_2}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 520 0 0 {name=R4 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 550 0 1 {name=l66 lab=tap}
C {devices/lab_pin.sym} 3000 490 0 1 {name=l67 lab=r2_3}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R5 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l69 lab=r2_4}
C {devices/lab_pin.sym} 0 750 0 1 {name=l70 lab=tap}
C {devices/lab_pin.sym} -20 780 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=R6 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 810 0 1 {name=l72 lab=r2_5}
C {devices/lab_pin.sym} 600 750 0 1 {name=l73 lab=r2_4}
C {devices/lab_pin.sym} 580 780 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R7 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l75 lab=r2_6}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l76 lab=r2_5}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R8 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l78 lab=r2_7}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l79 lab=r2_6}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 780 0 0 {name=R9 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l81 lab=r2_8}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l82 lab=r2_7}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 780 0 0 {name=R10 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l84 lab=r2_9}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l85 lab=r2_8}
C {devices/lab_pin.sym} 2980 780 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R11 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l87 lab=r2_10}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l88 lab=r2_9}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=R12 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l90 lab=r2_11}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l91 lab=r2_10}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=R13 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l93 lab=r2_12}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l94 lab=r2_11}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1040 0 0 {name=R14 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l96 lab=r2_13}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l97 lab=r2_12}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1040 0 0 {name=R15 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1070 0 1 {name=l99 lab=r2_14}
C {devices/lab_pin.sym} 2400 1010 0 1 {name=l100 lab=r2_13}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1040 0 0 {name=R16 W=2.85 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1070 0 1 {name=l102 lab=threshold}
C {devices/lab_pin.sym} 3000 1010 0 1 {name=l103 lab=r2_14}
C {devices/lab_pin.sym} 2980 1040 0 0 {name=l104 lab=vss}
