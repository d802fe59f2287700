v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from vtoi.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=iout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=degen}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {vref less one VGS across R1 sets 0.55 uA, so no start-up circuit is needed} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l6 lab=degen}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=vss}
T {340 kohm} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l8 lab=pbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=vdd}
T {diode of the 0.55 uA bias} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l15 lab=vdd}
T {tail, equal to M2} 1870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l19 lab=vdd}
T {half of M2 for the nfet bias} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 lab=ncasc}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M7 W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l28 lab=ncasc}
C {devices/lab_pin.sym} 580 260 0 0 {name=l29 lab=ncasc}
C {devices/lab_pin.sym} 620 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l31 lab=vss}
T {long diode sets the nfet cascode gate} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M8 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l32 lab=pcasc}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=M9 W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l36 lab=pcasc}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l37 lab=pcasc}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l39 lab=vdd}
T {long diode sets the pfet cascode gate} 1870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 260 0 0 {name=M10 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l40 lab=fold_sense}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l41 lab=sense}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l43 lab=vdd}
T {10/1 pair in weak inversion for gain at a small tail} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 260 0 0 {name=M11 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l44 lab=fold_vin}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l45 lab=vin}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M12 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l48 lab=fold_sense}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 20 550 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l51 lab=vss}
T {folding sinks, twice M5, 0.68 uA} 70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=M13 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l52 lab=fold_vin}
C {devices/lab_pin.sym} 580 520 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 620 550 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=M14 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l56 lab=mirror}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l57 lab=ncasc}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l58 lab=fold_sense}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l59 lab=vss}
T {folding cascodes} 1270 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 520 0 0 {name=M15 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l60 lab=gate}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l61 lab=ncasc}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l62 lab=fold_vin}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 520 0 0 {name=M16 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l64 lab=mirror}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l67 lab=vdd}
T {4/4 load mirror} 2470 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 520 0 0 {name=M17 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l68 lab=gate}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l69 lab=mirror}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M18 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l72 lab=pass_drain}
C {devices/lab_pin.sym} -20 780 0 0 {name=l73 lab=gate}
C {devices/lab_pin.sym} 20 750 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=vdd}
T {8/8 pass device, 10 uA at 0.60 V, long so its copy matches} 70 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=M19 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l76 lab=sense}
C {devices/lab_pin.sym} 580 780 0 0 {name=l77 lab=pcasc}
C {devices/lab_pin.sym} 620 750 0 1 {name=l78 lab=pass_drain}
C {devices/lab_pin.sym} 620 780 0 1 {name=l79 lab=vdd}
T {cascode keeps the pass device and its copy at equal drain voltages} 670 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=M20 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l80 lab=copy_drain}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l81 lab=gate}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l83 lab=vdd}
T {copy of the pass device} 1270 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 780 0 0 {name=M21 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l84 lab=iout}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l85 lab=pcasc}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l86 lab=copy_drain}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 780 0 0 {name=R2 W=1 L=183 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l89 lab=sense}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l90 lab=vss}
T {60.8 kohm, so 0.60 V gives 9.9 uA} 2470 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 780 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l91 lab=gate}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l92 lab=vdd}
T {22 x 22 MIM, about 1 pF on the gate, the dominant pole} 3070 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l93 lab=sense}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l94 lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l95 lab=gate}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 1200 1040 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 1800 1040 0 0 {name=C5 m=1 value=1f}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l99 lab=fold_sense}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 2400 1040 0 0 {name=C6 m=1 value=1f}
C {devices/lab_pin.sym} 2400 1010 0 1 {name=l101 lab=fold_vin}
C {devices/lab_pin.sym} 2400 1070 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 3000 1040 0 0 {name=C7 m=1 value=1f}
C {devices/lab_pin.sym} 3000 1010 0 1 {name=l103 lab=mirror}
C {devices/lab_pin.sym} 3000 1070 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 0 1300 0 0 {name=C8 m=1 value=1f}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l105 lab=pass_drain}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 600 1300 0 0 {name=C9 m=1 value=1f}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l107 lab=copy_drain}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 1200 1300 0 0 {name=C10 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l109 lab=pbias}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 1800 1300 0 0 {name=C11 m=1 value=1f}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l111 lab=nbias}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 2400 1300 0 0 {name=C12 m=1 value=1f}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l113 lab=ncasc}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 3000 1300 0 0 {name=C13 m=1 value=1f}
C {devices/lab_pin.sym} 3000 1270 0 1 {name=l115 lab=pcasc}
C {devices/lab_pin.sym} 3000 1330 0 1 {name=l116 lab=vss}
