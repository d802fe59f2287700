v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from bias_bank.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=ifs}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=vref}
C {devices/opin.sym} -400 -270 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -400 -240 0 0 {name=p7 lab=ib3}
C {devices/opin.sym} -400 -210 0 0 {name=p8 lab=bias_ok}
C {devices/iopin.sym} -400 -180 0 0 {name=p9 lab=nb1}
C {devices/iopin.sym} -400 -150 0 0 {name=p10 lab=nb2}
C {devices/iopin.sym} -400 -120 0 0 {name=p11 lab=nb3}
C {devices/opin.sym} -400 -90 0 0 {name=p12 lab=i0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=16 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16/8: diode of the window current mirror, large for matching} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=ifs}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ifs}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=nb1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=nb2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=nb3}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 W=18 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 lab=window}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
T {18/8: 9/8 of IREF before the correction is taken off} 3070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 W=10 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=window}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=window}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {10/8: unit of the IB2 mirror, 10 uA, long for matching} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M8 W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=correction}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=vref}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=degeneration}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {IG rises with temperature as VGS falls} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l33 lab=degeneration}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l35 lab=vss}
T {16.6 kohm: about 0.1 V across it at tt} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=M9 W=20 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l36 lab=correction}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l37 lab=correction}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 260 0 0 {name=M10 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l40 lab=window}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l41 lab=correction}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l43 lab=vdd}
T {g of one fifth, IG share set by this width} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 260 0 0 {name=M38 W=40 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l44 lab=i0}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l45 lab=correction}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l47 lab=vdd}
T {2.0 IG: v0 rises by half the window's fall, so mid-window duty stays put over temperature} 3070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R2 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l48 lab=window}
C {devices/lab_pin.sym} 0 490 0 1 {name=l49 lab=window_filtered}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=vss}
T {100 kohm with C1: pole at 1.6 MHz} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l51 lab=window_filtered}
C {devices/lab_pin.sym} 600 550 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=M11 W=50 L=8 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l53 lab=ib2_cascode}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l54 lab=window_filtered}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 520 0 0 {name=M12 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l57 lab=ib2}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l58 lab=cascode}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l59 lab=ib2_cascode}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l60 lab=ib2_cascode}
T {body on its own source so its drain junction does not couple vdd into the threshold} 1870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 520 0 0 {name=M13 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l61 lab=cascode}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 520 0 0 {name=M14 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l65 lab=cascode}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l66 lab=cascode}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l68 lab=vdd}
T {a fifth of the unit, so it sits about one overdrive lower} 3070 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R3 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l69 lab=cascode}
C {devices/lab_pin.sym} 0 750 0 1 {name=l70 lab=cascode_filtered}
C {devices/lab_pin.sym} -20 780 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 780 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 750 0 1 {name=l72 lab=cascode_filtered}
C {devices/lab_pin.sym} 600 810 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=M15 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l74 lab=frequency}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l75 lab=ifs}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 780 0 0 {name=M16 W=32 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l78 lab=frequency}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l79 lab=frequency}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l81 lab=vdd}
T {eight units of 4/4} 1870 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 780 0 0 {name=R4 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l82 lab=frequency}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l83 lab=frequency_filtered}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 780 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l85 lab=frequency_filtered}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=M17 W=12 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l87 lab=ib3}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=frequency_filtered}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l90 lab=vdd}
T {three units of eight, IB3 = 0.375 IFS} 70 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 0 {name=M18 W=10 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l91 lab=reference_level}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l92 lab=window}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=R5 W=0.35 L=185 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l95 lab=reference_level}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l97 lab=vss}
T {180 kohm: the gate threshold is reached near half of IREF} 1270 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1040 0 0 {name=M19 W=32 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l98 lab=setting_level}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l99 lab=frequency}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1040 0 0 {name=M20 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l102 lab=setting_level}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l103 lab=iref}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l105 lab=vss}
T {IREF/16 puts the floor near vfs = 30 mV, under the lowest setting} 2470 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1040 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1070 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 3000 1010 0 1 {name=l107 lab=supply_1}
C {devices/lab_pin.sym} 2980 1040 0 0 {name=l108 lab=vss}
T {nine equal units of 39 kohm, 5 uA at 1.8 V, the tap at 4/9 of vdd} 3070 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l109 lab=supply_1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l110 lab=supply_2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l112 lab=supply_2}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l113 lab=supply_3}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l115 lab=supply_3}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l116 lab=supply_4}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1300 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l118 lab=supply_4}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l119 lab=supply_tap}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1300 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l121 lab=supply_tap}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l122 lab=supply_5}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1300 0 0 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1330 0 1 {name=l124 lab=supply_5}
C {devices/lab_pin.sym} 3000 1270 0 1 {name=l125 lab=supply_6}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R13 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l127 lab=supply_6}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l128 lab=supply_7}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1560 0 0 {name=R14 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l130 lab=supply_7}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=M27 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l133 lab=supply_tail}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l134 lab=iref}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l136 lab=vss}
T {IREF/4 tail} 1270 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1560 0 0 {name=M28 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l137 lab=supply_mirror}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l138 lab=supply_tap}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l139 lab=supply_tail}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l140 lab=vss}
T {low threshold keeps the tail in saturation with the inputs at 0.6 V at ss_cold} 1870 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1560 0 0 {name=M29 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l141 lab=supply_level}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l142 lab=vref}
C {devices/lab_pin.sym} 2420 1590 0 1 {name=l143 lab=supply_tail}
C {devices/lab_pin.sym} 2420 1560 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1560 0 0 {name=M30 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1590 0 1 {name=l145 lab=supply_mirror}
C {devices/lab_pin.sym} 2980 1560 0 0 {name=l146 lab=supply_mirror}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 3020 1560 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=M31 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l149 lab=supply_level}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l150 lab=supply_mirror}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1820 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l153 lab=ready_b}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l154 lab=reference_level}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l156 lab=vdd}
T {low-threshold pull-ups hold ready_b high while vdd is still below the other devices' thresholds} 670 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1820 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l157 lab=ready_b}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l158 lab=setting_level}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1820 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l161 lab=ready_b}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l162 lab=supply_level}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1820 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 1 {name=l165 lab=ready_b}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l166 lab=reference_level}
C {devices/lab_pin.sym} 2420 1850 0 1 {name=l167 lab=ready_series}
C {devices/lab_pin.sym} 2420 1820 0 1 {name=l168 lab=vss}
T {L 0.5 limits the crossbar current while a level rises slowly} 2470 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1820 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l169 lab=ready_series}
C {devices/lab_pin.sym} 2980 1820 0 0 {name=l170 lab=setting_level}
C {devices/lab_pin.sym} 3020 1850 0 1 {name=l171 lab=ready_supply}
C {devices/lab_pin.sym} 3020 1820 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l173 lab=ready_supply}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l174 lab=supply_level}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l177 lab=ready}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l178 lab=ready_b}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2080 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l181 lab=ready}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l182 lab=ready_b}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l184 lab=vss}
T {the low-threshold device of each stage holds the safe level at low vdd} 1270 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2080 0 0 {name=M34 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l185 lab=ready_late}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l186 lab=ready}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2080 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2050 0 1 {name=l189 lab=ready_late}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l190 lab=ready}
C {devices/lab_pin.sym} 2420 2110 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2420 2080 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2080 0 0 {name=M36 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2110 0 1 {name=l193 lab=bias_ok}
C {devices/lab_pin.sym} 2980 2080 0 0 {name=l194 lab=ready_late}
C {devices/lab_pin.sym} 3020 2050 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3020 2080 0 1 {name=l196 lab=vdd}
T {two more stages give a sharp edge, so pwm is not released while bias_ok is part way up} 3070 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l197 lab=bias_ok}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l198 lab=ready_late}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 600 2340 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l201 lab=iref}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 1200 2340 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=l203 lab=ifs}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 1800 2340 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 1800 2310 0 1 {name=l205 lab=window}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 2400 2340 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 2400 2310 0 1 {name=l207 lab=correction}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 3000 2340 0 0 {name=C8 m=1 value=2f}
C {devices/lab_pin.sym} 3000 2310 0 1 {name=l209 lab=cascode}
C {devices/lab_pin.sym} 3000 2370 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 0 2600 0 0 {name=C9 m=1 value=2f}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l211 lab=frequency}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 600 2600 0 0 {name=C10 m=1 value=2f}
C {devices/lab_pin.sym} 600 2570 0 1 {name=l213 lab=ib2_cascode}
C {devices/lab_pin.sym} 600 2630 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 1200 2600 0 0 {name=C11 m=1 value=2f}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l215 lab=reference_level}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 1800 2600 0 0 {name=C12 m=1 value=2f}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l217 lab=setting_level}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 2400 2600 0 0 {name=C13 m=1 value=2f}
C {devices/lab_pin.sym} 2400 2570 0 1 {name=l219 lab=ready_b}
C {devices/lab_pin.sym} 2400 2630 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 3000 2600 0 0 {name=C14 m=1 value=2f}
C {devices/lab_pin.sym} 3000 2570 0 1 {name=l221 lab=supply_tap}
C {devices/lab_pin.sym} 3000 2630 0 1 {name=l222 lab=vss}
C {devices/capa.sym} 0 2860 0 0 {name=C15 m=1 value=2f}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l223 lab=supply_level}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l224 lab=vss}
C {devices/capa.sym} 600 2860 0 0 {name=C16 m=1 value=1f}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l225 lab=supply_tail}
C {devices/lab_pin.sym} 600 2890 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 1200 2860 0 0 {name=C17 m=1 value=1f}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l227 lab=ready}
C {devices/lab_pin.sym} 1200 2890 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 1800 2860 0 0 {name=C18 m=1 value=1f}
C {devices/lab_pin.sym} 1800 2830 0 1 {name=l229 lab=ready_late}
C {devices/lab_pin.sym} 1800 2890 0 1 {name=l230 lab=vss}
