v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from vref} 40 -600 0 0 0.3 0.3 {}
T {load mirror} 1100 -600 0 0 0.3 0.3 {}
T {input pair} 1360 -600 0 0 0.3 0.3 {}
T {pass device and copy} 1900 -600 0 0 0.3 0.3 {}
T {compensation} 900 -330 0 0 0.3 0.3 {}
T {folding sinks and cascodes} 1240 60 0 0 0.3 0.3 {}
T {wire load estimates} 160 280 0 0 0.3 0.3 {}
T {diode of the
0.55 uA bias} 135 -385 0 0 0.2 0.2 {}
T {vref less one VGS across
R1 sets 0.55 uA, so no
start-up circuit is needed} 135 90 0 0 0.2 0.2 {}
T {340 kohm} 135 208 0 0 0.2 0.2 {}
T {long diode sets the
nfet cascode gate} 375 208 0 0 0.2 0.2 {}
T {half of M2 for
the nfet bias} 615 -385 0 0 0.2 0.2 {}
T {long diode sets the
pfet cascode gate} 855 -385 0 0 0.2 0.2 {}
T {22 x 22 MIM, about 1 pF
on the gate, the dominant pole} 960 -195 0 0 0.2 0.2 {}
T {4/4 load mirror} 1735 -385 0 0 0.2 0.2 {}
T {10/1 pair in weak inversion
for gain at a small tail} 1345 -150 0 0 0.2 0.2 {}
T {tail, equal to M2} 1445 -385 0 0 0.2 0.2 {}
T {folding cascodes} 1735 -60 0 0 0.2 0.2 {}
T {folding sinks, twice
M5, 0.68 uA} 1735 208 0 0 0.2 0.2 {}
T {8/8 pass device, 10 uA
at 0.60 V, long so its
copy matches} 1970 -385 0 1 0.2 0.2 {}
T {copy of the pass device} 2135 -385 0 0 0.2 0.2 {}
T {cascode keeps the pass
device and its copy at
equal drain voltages} 1970 -215 0 1 0.2 0.2 {}
T {60.8 kohm, so 0.60 V
gives 9.9 uA} 1995 208 0 0 0.2 0.2 {}
N -100 -500 2300 -500 {lab=vdd}
N -100 260 2300 260 {lab=vss}
N 120 -450 120 -500 {lab=vdd}
N 120 -420 120 -450 {lab=vdd}
N 120 -390 120 -360 {lab=pbias}
N 80 -420 80 -360 {lab=pbias}
N 80 -360 120 -360 {lab=pbias}
N 120 -360 120 -340 {lab=pbias}
N 120 -340 210 -340 {lab=pbias}
N 210 -340 300 -340 {lab=pbias}
N 300 -340 300 -420 {lab=pbias}
N 300 -420 320 -420 {lab=pbias}
N 120 -340 120 30 {lab=pbias}
N 20 60 80 60 {lab=vref}
N 120 60 220 60 {lab=vss}
N 120 90 120 120 {lab=degen}
N 120 120 120 150 {lab=degen}
N 120 210 120 260 {lab=vss}
N 100 180 100 260 {lab=vss}
N 360 -450 360 -500 {lab=vdd}
N 360 -420 360 -450 {lab=vdd}
N 360 -390 360 0 {lab=ncasc}
N 360 0 360 120 {lab=ncasc}
N 360 120 360 150 {lab=ncasc}
N 320 180 320 120 {lab=ncasc}
N 320 120 360 120 {lab=ncasc}
N 360 210 360 260 {lab=vss}
N 360 180 360 210 {lab=vss}
N 600 -450 600 -500 {lab=vdd}
N 600 -420 600 -450 {lab=vdd}
N 600 -390 600 0 {lab=nbias}
N 600 0 600 90 {lab=nbias}
N 600 90 600 120 {lab=nbias}
N 600 120 600 150 {lab=nbias}
N 560 180 560 120 {lab=nbias}
N 560 120 600 120 {lab=nbias}
N 600 90 780 90 {lab=nbias}
N 780 90 780 180 {lab=nbias}
N 780 180 800 180 {lab=nbias}
N 600 210 600 260 {lab=vss}
N 600 180 600 210 {lab=vss}
N 840 -450 840 -500 {lab=vdd}
N 840 -420 840 -450 {lab=vdd}
N 800 -420 800 -360 {lab=pcasc}
N 800 -360 840 -360 {lab=pcasc}
N 840 -390 840 -360 {lab=pcasc}
N 840 -360 840 0 {lab=pcasc}
N 840 0 840 150 {lab=pcasc}
N 840 210 840 260 {lab=vss}
N 840 180 840 210 {lab=vss}
N 1140 -450 1140 -500 {lab=vdd}
N 1140 -420 1140 -450 {lab=vdd}
N 1140 -390 1140 -300 {lab=gate}
N 1140 -300 1140 -220 {lab=gate}
N 1140 -220 1140 -130 {lab=gate}
N 1040 -280 1040 -500 {lab=vdd}
N 1040 -220 1140 -220 {lab=gate}
N 1180 -420 1180 -350 {lab=mirror}
N 1180 -350 1600 -350 {lab=mirror}
N 1600 -350 1680 -350 {lab=mirror}
N 1680 -350 1680 -420 {lab=mirror}
N 1680 -350 1720 -350 {lab=mirror}
N 1720 -450 1720 -500 {lab=vdd}
N 1720 -420 1720 -450 {lab=vdd}
N 1720 -390 1720 -350 {lab=mirror}
N 1720 -350 1720 -130 {lab=mirror}
N 1140 -100 1040 -100 {lab=vss}
N 1140 -70 1140 -40 {lab=fold_vin}
N 1140 -40 1140 150 {lab=fold_vin}
N 1320 -200 1320 -40 {lab=fold_vin}
N 1320 -40 1230 -40 {lab=fold_vin}
N 1230 -40 1140 -40 {lab=fold_vin}
N 1140 210 1140 260 {lab=vss}
N 1140 180 1140 210 {lab=vss}
N 1220 -230 1280 -230 {lab=vin}
N 1320 -230 1430 -230 {lab=vdd}
N 1540 -230 1430 -230 {lab=vdd}
N 1430 -230 1430 -200 {lab=vdd}
N 1430 -450 1430 -500 {lab=vdd}
N 1430 -420 1430 -450 {lab=vdd}
N 1430 -390 1430 -300 {lab=tail}
N 1320 -300 1430 -300 {lab=tail}
N 1430 -300 1540 -300 {lab=tail}
N 1320 -300 1320 -260 {lab=tail}
N 1540 -300 1540 -260 {lab=tail}
N 1540 -200 1540 -40 {lab=fold_sense}
N 1540 -40 1630 -40 {lab=fold_sense}
N 1630 -40 1720 -40 {lab=fold_sense}
N 1720 -70 1720 -40 {lab=fold_sense}
N 1720 -40 1720 150 {lab=fold_sense}
N 1720 -100 1820 -100 {lab=vss}
N 1720 210 1720 260 {lab=vss}
N 1720 180 1720 210 {lab=vss}
N 1980 -450 1980 -500 {lab=vdd}
N 1980 -420 1980 -450 {lab=vdd}
N 2120 -450 2120 -500 {lab=vdd}
N 2120 -420 2120 -450 {lab=vdd}
N 2020 -420 2050 -420 {lab=gate}
N 2050 -420 2080 -420 {lab=gate}
N 2050 -420 2050 -360 {lab=gate}
N 1980 -390 1980 -300 {lab=pass_drain}
N 1980 -300 1980 -280 {lab=pass_drain}
N 2120 -390 2120 -300 {lab=copy_drain}
N 2120 -300 2120 -280 {lab=copy_drain}
N 2020 -250 2050 -250 {lab=pcasc}
N 2050 -250 2080 -250 {lab=pcasc}
N 2050 -250 2050 -190 {lab=pcasc}
N 1980 -250 1880 -250 {lab=vdd}
N 2120 -250 2220 -250 {lab=vdd}
N 1980 -220 1980 100 {lab=sense}
N 1980 100 1980 150 {lab=sense}
N 1980 210 1980 260 {lab=vss}
N 1960 180 1960 260 {lab=vss}
N 2120 -220 2120 -160 {lab=iout}
N 2120 -160 2260 -160 {lab=iout}
N 200 340 200 370 {lab=sense}
N 200 430 200 460 {lab=vss}
N 360 340 360 370 {lab=gate}
N 360 430 360 460 {lab=vss}
N 520 340 520 370 {lab=tail}
N 520 430 520 460 {lab=vss}
N 680 340 680 370 {lab=fold_sense}
N 680 430 680 460 {lab=vss}
N 840 340 840 370 {lab=fold_vin}
N 840 430 840 460 {lab=vss}
N 1000 340 1000 370 {lab=mirror}
N 1000 430 1000 460 {lab=vss}
N 1160 340 1160 370 {lab=pass_drain}
N 1160 430 1160 460 {lab=vss}
N 1320 340 1320 370 {lab=copy_drain}
N 1320 430 1320 460 {lab=vss}
N 1480 340 1480 370 {lab=pbias}
N 1480 430 1480 460 {lab=vss}
N 1640 340 1640 370 {lab=nbias}
N 1640 430 1640 460 {lab=vss}
N 1800 340 1800 370 {lab=ncasc}
N 1800 430 1800 460 {lab=vss}
N 1960 340 1960 370 {lab=pcasc}
N 1960 430 1960 460 {lab=vss}
N 120 460 1960 460 {lab=vss}
C {devices/iopin.sym} -100 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1220 -230 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} 20 60 0 0 {name=p4 lab=vref}
C {devices/opin.sym} 2260 -160 0 0 {name=p5 lab=iout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M1 W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 120 180 0 0 {name=R1 W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -420 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1410 -420 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -420 0 0 {name=M4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 180 0 0 {name=M5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -420 0 0 {name=M6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 180 0 0 {name=M7 W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 180 0 0 {name=M8 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -420 0 0 {name=M9 W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -230 0 1 {name=M10 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -230 0 0 {name=M11 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 180 0 0 {name=M12 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 180 0 1 {name=M13 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=M14 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -100 0 1 {name=M15 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 0 0 {name=M16 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -420 0 1 {name=M17 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -420 0 1 {name=M18 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -250 0 1 {name=M19 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -420 0 0 {name=M20 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -250 0 0 {name=M21 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1980 180 0 0 {name=R2 W=1 L=183 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -250 2 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/capa.sym} 200 400 0 0 {name=C2 m=1 value=3f}
C {devices/capa.sym} 360 400 0 0 {name=C3 m=1 value=3f}
C {devices/capa.sym} 520 400 0 0 {name=C4 m=1 value=2f}
C {devices/capa.sym} 680 400 0 0 {name=C5 m=1 value=1f}
C {devices/capa.sym} 840 400 0 0 {name=C6 m=1 value=1f}
C {devices/capa.sym} 1000 400 0 0 {name=C7 m=1 value=1f}
C {devices/capa.sym} 1160 400 0 0 {name=C8 m=1 value=1f}
C {devices/capa.sym} 1320 400 0 0 {name=C9 m=1 value=1f}
C {devices/capa.sym} 1480 400 0 0 {name=C10 m=1 value=1f}
C {devices/capa.sym} 1640 400 0 0 {name=C11 m=1 value=1f}
C {devices/capa.sym} 1800 400 0 0 {name=C12 m=1 value=1f}
C {devices/capa.sym} 1960 400 0 0 {name=C13 m=1 value=1f}
C {devices/lab_wire.sym} 210 -340 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 220 60 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 120 120 0 0 {name=l3 lab=degen}
C {devices/lab_wire.sym} 360 0 0 0 {name=l4 lab=ncasc}
C {devices/lab_pin.sym} 560 -420 0 0 {name=l5 lab=pbias}
C {devices/lab_wire.sym} 600 0 0 0 {name=l6 lab=nbias}
C {devices/lab_wire.sym} 840 0 0 0 {name=l7 lab=pcasc}
C {devices/lab_wire.sym} 1140 -300 0 0 {name=l8 lab=gate}
C {devices/lab_wire.sym} 1600 -350 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l10 lab=ncasc}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l11 lab=vss}
C {devices/lab_wire.sym} 1230 -40 0 0 {name=l12 lab=fold_vin}
C {devices/lab_pin.sym} 1180 180 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l14 lab=sense}
C {devices/lab_pin.sym} 1430 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1390 -420 0 0 {name=l16 lab=pbias}
C {devices/lab_wire.sym} 1430 -300 0 0 {name=l17 lab=tail}
C {devices/lab_wire.sym} 1630 -40 0 0 {name=l18 lab=fold_sense}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l19 lab=ncasc}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 2050 -360 0 1 {name=l22 lab=gate}
C {devices/lab_wire.sym} 1980 -300 0 0 {name=l23 lab=pass_drain}
C {devices/lab_wire.sym} 2120 -300 0 0 {name=l24 lab=copy_drain}
C {devices/lab_pin.sym} 2050 -190 0 1 {name=l25 lab=pcasc}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l27 lab=vdd}
C {devices/lab_wire.sym} 1980 100 0 0 {name=l28 lab=sense}
C {devices/lab_pin.sym} 200 340 0 0 {name=l29 lab=sense}
C {devices/lab_pin.sym} 360 340 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 520 340 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 680 340 0 0 {name=l32 lab=fold_sense}
C {devices/lab_pin.sym} 840 340 0 0 {name=l33 lab=fold_vin}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l35 lab=pass_drain}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l36 lab=copy_drain}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l39 lab=ncasc}
C {devices/lab_pin.sym} 1960 340 0 0 {name=l40 lab=pcasc}
C {devices/lab_pin.sym} 120 460 0 0 {name=l41 lab=vss}
