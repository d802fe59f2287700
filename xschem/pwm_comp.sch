v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from pwm_comp.devices} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -400 -270 0 0 {name=p6 lab=bias_ok}
C {devices/ipin.sym} -400 -240 0 0 {name=p7 lab=clk}
C {devices/opin.sym} -400 -210 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {20/2: diode for the 10 uA line} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {tail 40 uA, four units of M1, for speed and a small offset} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {16/1: small offset, and little kick into ea_out when the ramp resets} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=stage}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 lab=stage}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=decision}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {20 uA, the loads' current} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M8 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=decision}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=stage}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {matches the loads at their current, no systematic offset} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l33 lab=run}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l37 lab=run}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l41 lab=out_b}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l42 lab=decision}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l44 lab=vdd}
T {logic uses pfet_01v8 at L 0.15, full swing only} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 260 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l45 lab=out_b}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l46 lab=bias_ok}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 lab=out_b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=run}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l54 lab=decision}
C {devices/lab_pin.sym} 620 550 0 1 {name=l55 lab=series}
C {devices/lab_pin.sym} 620 520 0 1 {name=l56 lab=vss}
T {three in series, widened by half} 670 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l57 lab=series}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l58 lab=bias_ok}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l59 lab=series_run}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l60 lab=vss}
T {bias_ok low holds out low, whatever the decision is} 1270 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M18 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l61 lab=series_run}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l62 lab=run}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l64 lab=vss}
T {so a stalled oscillator can never hold pwm high} 1870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 520 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l66 lab=out_b}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l68 lab=vdd}
T {drives the next inverter and 20 fF} 2470 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l70 lab=out_b}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 0 780 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 0 750 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 0 810 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 600 780 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 600 750 0 1 {name=l75 lab=mirror}
C {devices/lab_pin.sym} 600 810 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 1200 780 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l77 lab=stage}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 1800 780 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l79 lab=decision}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 2400 780 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l81 lab=out_b}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l82 lab=vss}
C {devices/capa.sym} 3000 780 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l83 lab=nbias}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l84 lab=vss}
