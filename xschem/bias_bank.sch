v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay compensation, IFS/8 out of IB2} 4000 -640 0 0 0.3 0.3 {}
T {one unit of the IFS diode, IFS/8 = 0.31 IB3.
Taken out of IB2, it shortens the window by
0.31 IB3 R2, which cancels about 18 ns of the
fixed delay in each period, so f stays linear in IB3} 4075 -385 0 0 0.2 0.2 {}
T {1:1 into ib2} 4275 205 0 0 0.2 0.2 {}
T {input diodes} 40 -600 0 0 0.3 0.3 {}
T {bias lines into the blocks' pfet diodes} 520 -600 0 0 0.3 0.3 {}
T {temperature correction} 1240 -600 0 0 0.3 0.3 {}
T {window current, a IREF less g IG} 1640 -640 0 0 0.3 0.3 {}
T {IB2 gate filter} 1960 -600 0 0 0.3 0.3 {}
T {IB2 source, five units, cascoded} 2200 -640 0 0 0.3 0.3 {}
T {cascode gate} 2500 -600 0 0 0.3 0.3 {}
T {IB3 from IFS} 2940 -600 0 0 0.3 0.3 {}
T {pedestal share of the correction, into v0} 3580 -640 0 0 0.3 0.3 {}
T {bias_ok, IREF above half} 40 520 0 0 0.3 0.3 {}
T {bias_ok, IFS above its floor} 340 560 0 0 0.3 0.3 {}
T {bias_ok, vdd above 1.35 V rising, 1.20 V falling} 700 520 0 0 0.3 0.3 {}
T {bias_ok gate} 1560 520 0 0 0.3 0.3 {}
T {bias_ok buffer} 2660 520 0 0 0.3 0.3 {}
T {wire load estimates} 160 1590 0 0 0.3 0.3 {}
T {16/8: diode of the window current
mirror, large for matching} 375 215 0 0 0.2 0.2 {}
T {IG rises with temperature
as VGS falls} 1375 92 0 0 0.2 0.2 {}
T {16.6 kohm: about 0.1 V
across it at tt} 1375 165 0 0 0.2 0.2 {}
T {g of one fifth, IG share
set by this width} 1595 -385 0 0 0.2 0.2 {}
T {10/8: unit of the IB2
mirror, 10 uA, long
for matching} 1835 -385 0 0 0.2 0.2 {}
T {18/8: 9/8 of IREF before
the correction is taken off} 1835 215 0 0 0.2 0.2 {}
T {100 kohm with C1:
pole at 1.6 MHz. Body on vdd,
so that its capacitance holds
the gate line to vdd too} 1995 -235 0 0 0.2 0.2 {}
T {body on its own source so its
drain junction does not couple
vdd into the threshold} 2350 -205 0 1 0.2 0.2 {}
T {a fifth of the unit, so it
sits about one overdrive
lower} 2575 -385 0 0 0.2 0.2 {}
T {the cascode's gate takes the
filtered line, body on vdd, so
its overlap sees no ripple} 2745 -165 0 0 0.2 0.2 {}
T {eight units of 4/4} 3015 -385 0 0 0.2 0.2 {}
T {13/32 of the diode, IB3 = 0.41 IFS, so that
the drawn ramp with its MIM fringe runs at 1 MHz} 3495 -385 0 0 0.2 0.2 {}
T {2.0 IG: v0 rises by half the
window's fall, so mid-window
duty stays put over temperature} 3700 -270 0 0 0.2 0.2 {}
T {180 kohm: the gate
threshold is reached
near half of IREF} 155 1420 0 0 0.2 0.2 {}
T {IREF/16 puts the floor near
vfs = 30 mV, under the
lowest setting} 435 1380 0 0 0.2 0.2 {}
T {nine equal units of
39 kohm, 5 uA at 1.8 V,
the tap at 4/9 of vdd} 730 660 0 1 0.2 0.2 {}
T {low threshold keeps the tail
in saturation with the inputs
at 0.6 V at ss_cold} 960 1250 0 0 0.2 0.2 {}
T {IREF/4 tail} 1235 1515 0 0 0.2 0.2 {}
T {low-threshold pull-ups hold
ready_b high while vdd is still
below the other devices'
thresholds} 1635 795 0 0 0.2 0.2 {}
T {L 0.5 limits the crossbar current
while a level rises slowly} 2435 1275 0 0 0.2 0.2 {}
T {the low-threshold device of
each stage holds the safe
level at low vdd} 2735 915 0 0 0.2 0.2 {}
T {8/0.35 shorts the top unit once vdd
is seen good, so the tap goes from
4/9 to 4/8 of vdd and bias_ok holds
until vdd falls to 1.20 V. Regular
threshold, because a low-threshold
switch leaked enough at ff, 125 C
to pull the rising threshold down
by 30 mV} 860 765 0 0 0.2 0.2 {}
T {the supply comparator's own
decision, inverted for the
switch. L 0.5 limits the
crossbar current, and the
low-threshold pull-up holds
the switch off at low vdd} 1460 1010 0 0 0.2 0.2 {}
T {a copy of the switch with a weak
pull-down, so that the gate sees vdd
good only once the switch has taken
the tap up. Read from the comparator
directly, the gate followed the ripple
on its output and bias_ok toggled} 1690 1200 0 0 0.2 0.2 {}
T {two more stages give a sharp
edge, so pwm is not released
while bias_ok is part way up} 3335 915 0 0 0.2 0.2 {}
N -100 -500 4350 -500 {lab=vdd}
N -100 260 4350 260 {lab=vss}
N 40 60 120 60 {lab=ifs}
N 120 60 120 120 {lab=ifs}
N 120 120 120 150 {lab=ifs}
N 80 180 80 120 {lab=ifs}
N 80 120 120 120 {lab=ifs}
N 120 210 120 260 {lab=vss}
N 120 180 120 210 {lab=vss}
N 280 60 360 60 {lab=iref}
N 360 60 360 100 {lab=iref}
N 360 100 360 120 {lab=iref}
N 360 120 360 150 {lab=iref}
N 320 180 320 120 {lab=iref}
N 320 120 360 120 {lab=iref}
N 360 210 360 260 {lab=vss}
N 360 180 360 210 {lab=vss}
N 360 100 540 100 {lab=iref}
N 540 100 540 180 {lab=iref}
N 540 180 560 180 {lab=iref}
N 540 100 760 100 {lab=iref}
N 760 100 760 180 {lab=iref}
N 760 180 780 180 {lab=iref}
N 760 100 980 100 {lab=iref}
N 980 100 980 180 {lab=iref}
N 980 180 1000 180 {lab=iref}
N 600 150 600 40 {lab=nb1}
N 600 40 640 40 {lab=nb1}
N 600 210 600 260 {lab=vss}
N 600 180 600 210 {lab=vss}
N 820 150 820 40 {lab=nb2}
N 820 40 860 40 {lab=nb2}
N 820 210 820 260 {lab=vss}
N 820 180 820 210 {lab=vss}
N 1040 150 1040 40 {lab=nb3}
N 1040 40 1080 40 {lab=nb3}
N 1040 210 1040 260 {lab=vss}
N 1040 180 1040 210 {lab=vss}
N 1340 -450 1340 -500 {lab=vdd}
N 1340 -420 1340 -450 {lab=vdd}
N 1300 -420 1300 -360 {lab=correction}
N 1300 -360 1340 -360 {lab=correction}
N 1340 -390 1340 -360 {lab=correction}
N 1340 -360 1340 -340 {lab=correction}
N 1340 -340 1340 30 {lab=correction}
N 1340 -340 1430 -340 {lab=correction}
N 1430 -340 1520 -340 {lab=correction}
N 1520 -340 1520 -420 {lab=correction}
N 1520 -420 1540 -420 {lab=correction}
N 1220 60 1300 60 {lab=vref}
N 1340 60 1440 60 {lab=vss}
N 1340 90 1340 120 {lab=degeneration}
N 1340 120 1340 150 {lab=degeneration}
N 1340 210 1340 260 {lab=vss}
N 1360 180 1360 260 {lab=vss}
N 1580 -450 1580 -500 {lab=vdd}
N 1580 -420 1580 -450 {lab=vdd}
N 1580 -390 1580 -260 {lab=window}
N 1580 -260 1700 -260 {lab=window}
N 1700 -260 1820 -260 {lab=window}
N 1820 -450 1820 -500 {lab=vdd}
N 1820 -420 1820 -450 {lab=vdd}
N 1780 -420 1780 -360 {lab=window}
N 1780 -360 1820 -360 {lab=window}
N 1820 -390 1820 -360 {lab=window}
N 1820 -360 1820 -260 {lab=window}
N 1820 -260 1820 -240 {lab=window}
N 1820 -240 1820 150 {lab=window}
N 1820 210 1820 260 {lab=vss}
N 1820 180 1820 210 {lab=vss}
N 1820 -240 1980 -240 {lab=window}
N 1960 -270 1920 -270 {lab=vdd}
N 1980 -300 1980 -320 {lab=window_filtered}
N 1980 -320 2120 -320 {lab=window_filtered}
N 2120 -380 2120 -500 {lab=vdd}
N 2120 -320 2240 -320 {lab=window_filtered}
N 2240 -320 2240 -390 {lab=window_filtered}
N 2240 -390 2240 -420 {lab=window_filtered}
N 2240 -420 2260 -420 {lab=window_filtered}
N 2300 -450 2300 -500 {lab=vdd}
N 2300 -420 2300 -450 {lab=vdd}
N 2300 -390 2300 -345 {lab=ib2_cascode}
N 2300 -345 2330 -345 {lab=ib2_cascode}
N 2330 -345 2360 -345 {lab=ib2_cascode}
N 2360 -345 2360 -280 {lab=ib2_cascode}
N 2360 -250 2360 -280 {lab=ib2_cascode}
N 2360 -220 2360 -160 {lab=ib2}
N 2360 -160 2440 -160 {lab=ib2}
N 2400 -250 2520 -250 {lab=cascode_filtered}
N 2560 -450 2560 -500 {lab=vdd}
N 2560 -420 2560 -450 {lab=vdd}
N 2520 -420 2520 -360 {lab=cascode}
N 2520 -360 2560 -360 {lab=cascode}
N 2560 -390 2560 -360 {lab=cascode}
N 2560 -360 2560 -300 {lab=cascode}
N 2560 -300 2560 -250 {lab=cascode}
N 2560 -250 2560 -200 {lab=cascode}
N 2560 -200 2560 150 {lab=cascode}
N 2560 210 2560 260 {lab=vss}
N 2560 180 2560 210 {lab=vss}
N 2560 -200 2720 -200 {lab=cascode}
N 2700 -230 2660 -230 {lab=vdd}
N 2720 -260 2720 -280 {lab=cascode_filtered}
N 2720 -280 2800 -280 {lab=cascode_filtered}
N 2800 -280 2840 -280 {lab=cascode_filtered}
N 2840 -340 2840 -500 {lab=vdd}
N 3000 210 3000 260 {lab=vss}
N 3000 180 3000 210 {lab=vss}
N 3000 -450 3000 -500 {lab=vdd}
N 3000 -420 3000 -450 {lab=vdd}
N 2960 -420 2960 -360 {lab=frequency}
N 2960 -360 3000 -360 {lab=frequency}
N 3000 -390 3000 -360 {lab=frequency}
N 3000 -360 3000 -240 {lab=frequency}
N 3000 -240 3000 0 {lab=frequency}
N 3000 0 3000 150 {lab=frequency}
N 3000 -240 3160 -240 {lab=frequency}
N 3140 -270 3100 -270 {lab=vdd}
N 3160 -300 3160 -320 {lab=frequency_filtered}
N 3160 -320 3300 -320 {lab=frequency_filtered}
N 3300 -380 3300 -500 {lab=vdd}
N 3300 -320 3420 -320 {lab=frequency_filtered}
N 3420 -320 3420 -390 {lab=frequency_filtered}
N 3420 -390 3420 -420 {lab=frequency_filtered}
N 3420 -420 3440 -420 {lab=frequency_filtered}
N 3480 -450 3480 -500 {lab=vdd}
N 3480 -420 3480 -450 {lab=vdd}
N 3480 -390 3480 -300 {lab=ib3}
N 3480 -300 3560 -300 {lab=ib3}
N 3760 -450 3760 -500 {lab=vdd}
N 3760 -420 3760 -450 {lab=vdd}
N 3760 -390 3760 -300 {lab=i0}
N 3760 -300 3840 -300 {lab=i0}
N -100 600 3600 600 {lab=vdd}
N -100 1560 3600 1560 {lab=vss}
N 120 650 120 600 {lab=vdd}
N 120 680 120 650 {lab=vdd}
N 120 710 120 1000 {lab=reference_level}
N 120 1000 120 1450 {lab=reference_level}
N 120 1510 120 1560 {lab=vss}
N 140 1480 140 1560 {lab=vss}
N 420 650 420 600 {lab=vdd}
N 420 680 420 650 {lab=vdd}
N 420 710 420 1000 {lab=setting_level}
N 420 1000 420 1450 {lab=setting_level}
N 420 1510 420 1560 {lab=vss}
N 420 1480 420 1510 {lab=vss}
N 760 600 760 650 {lab=vdd}
N 760 710 760 720 {lab=supply_1}
N 760 720 760 730 {lab=supply_1}
N 760 730 760 750 {lab=supply_1}
N 760 810 760 830 {lab=supply_2}
N 760 830 760 850 {lab=supply_2}
N 760 910 760 930 {lab=supply_3}
N 760 930 760 950 {lab=supply_3}
N 760 1010 760 1030 {lab=supply_4}
N 760 1030 760 1050 {lab=supply_4}
N 760 1110 760 1130 {lab=supply_tap}
N 760 1130 760 1150 {lab=supply_tap}
N 760 1130 900 1130 {lab=supply_tap}
N 900 1130 1060 1130 {lab=supply_tap}
N 760 1210 760 1230 {lab=supply_5}
N 760 1230 760 1250 {lab=supply_5}
N 760 1310 760 1330 {lab=supply_6}
N 760 1330 760 1350 {lab=supply_6}
N 760 1410 760 1430 {lab=supply_7}
N 760 1430 760 1450 {lab=supply_7}
N 760 1510 760 1560 {lab=vss}
N 740 680 740 780 {lab=vss}
N 740 780 740 880 {lab=vss}
N 740 880 740 980 {lab=vss}
N 740 980 740 1080 {lab=vss}
N 740 1080 740 1180 {lab=vss}
N 740 1180 740 1280 {lab=vss}
N 740 1280 740 1380 {lab=vss}
N 740 1380 740 1480 {lab=vss}
N 740 1480 740 1560 {lab=vss}
N 1100 650 1100 600 {lab=vdd}
N 1100 680 1100 650 {lab=vdd}
N 1340 650 1340 600 {lab=vdd}
N 1340 680 1340 650 {lab=vdd}
N 1140 680 1180 680 {lab=supply_mirror}
N 1180 680 1300 680 {lab=supply_mirror}
N 1180 680 1180 740 {lab=supply_mirror}
N 1180 740 1100 740 {lab=supply_mirror}
N 1100 710 1100 740 {lab=supply_mirror}
N 1100 740 1100 900 {lab=supply_mirror}
N 1100 900 1100 1100 {lab=supply_mirror}
N 1340 710 1340 900 {lab=supply_level}
N 1340 900 1340 1100 {lab=supply_level}
N 1100 1130 1220 1130 {lab=vss}
N 1340 1130 1220 1130 {lab=vss}
N 1220 1130 1220 1090 {lab=vss}
N 1100 1160 1100 1220 {lab=supply_tail}
N 1100 1220 1220 1220 {lab=supply_tail}
N 1220 1220 1340 1220 {lab=supply_tail}
N 1340 1220 1340 1160 {lab=supply_tail}
N 1220 1220 1220 1450 {lab=supply_tail}
N 1220 1510 1220 1560 {lab=vss}
N 1220 1480 1220 1510 {lab=vss}
N 1620 650 1620 600 {lab=vdd}
N 1620 680 1620 650 {lab=vdd}
N 1920 650 1920 600 {lab=vdd}
N 1920 680 1920 650 {lab=vdd}
N 2220 650 2220 600 {lab=vdd}
N 2220 680 2220 650 {lab=vdd}
N 1620 710 1620 780 {lab=ready_b}
N 1920 710 1920 780 {lab=ready_b}
N 2220 710 2220 780 {lab=ready_b}
N 1620 780 1920 780 {lab=ready_b}
N 1920 780 2220 780 {lab=ready_b}
N 2220 780 2420 780 {lab=ready_b}
N 2420 780 2680 780 {lab=ready_b}
N 2420 780 2420 1000 {lab=ready_b}
N 2420 1000 2420 1210 {lab=ready_b}
N 2420 1240 2520 1240 {lab=vss}
N 2420 1270 2420 1300 {lab=ready_series}
N 2420 1300 2420 1330 {lab=ready_series}
N 2420 1360 2520 1360 {lab=vss}
N 2420 1390 2420 1420 {lab=ready_supply}
N 2420 1420 2420 1450 {lab=ready_supply}
N 2420 1510 2420 1560 {lab=vss}
N 2420 1480 2420 1510 {lab=vss}
N 2680 680 2680 780 {lab=ready_b}
N 2680 780 2680 880 {lab=ready_b}
N 2720 650 2720 600 {lab=vdd}
N 2720 680 2720 650 {lab=vdd}
N 2720 710 2720 780 {lab=ready}
N 2720 780 2720 850 {lab=ready}
N 2720 910 2720 1560 {lab=vss}
N 2720 880 2720 910 {lab=vss}
N 2720 780 2850 780 {lab=ready}
N 2850 780 2980 780 {lab=ready}
N 2980 680 2980 780 {lab=ready}
N 2980 780 2980 880 {lab=ready}
N 3020 650 3020 600 {lab=vdd}
N 3020 680 3020 650 {lab=vdd}
N 3020 710 3020 780 {lab=ready_late}
N 3020 780 3020 850 {lab=ready_late}
N 3020 910 3020 1560 {lab=vss}
N 3020 880 3020 910 {lab=vss}
N 3020 780 3150 780 {lab=ready_late}
N 3150 780 3280 780 {lab=ready_late}
N 3280 680 3280 780 {lab=ready_late}
N 3280 780 3280 880 {lab=ready_late}
N 3320 650 3320 600 {lab=vdd}
N 3320 680 3320 650 {lab=vdd}
N 3320 710 3320 780 {lab=bias_ok}
N 3320 780 3320 850 {lab=bias_ok}
N 3320 910 3320 1560 {lab=vss}
N 3320 880 3320 910 {lab=vss}
N 3320 780 3460 780 {lab=bias_ok}
N 940 650 940 600 {lab=vdd}
N 940 680 940 650 {lab=vdd}
N 940 710 940 720 {lab=supply_1}
N 940 720 760 720 {lab=supply_1}
N 980 680 1000 680 {lab=supply_low}
N 1000 680 1000 630 {lab=supply_low}
N 1440 900 1500 900 {lab=supply_low}
N 1340 900 1400 900 {lab=supply_level}
N 1400 840 1400 900 {lab=supply_level}
N 1400 900 1400 960 {lab=supply_level}
N 1440 810 1440 600 {lab=vdd}
N 1440 840 1440 810 {lab=vdd}
N 1440 870 1440 900 {lab=supply_low}
N 1440 900 1440 930 {lab=supply_low}
N 1440 960 1440 990 {lab=vss}
N 1440 990 1440 1560 {lab=vss}
N 1540 1220 1540 1280 {lab=supply_low}
N 1540 1280 1540 1340 {lab=supply_low}
N 1580 1160 1580 1190 {lab=vdd}
N 1580 1220 1580 1190 {lab=vdd}
N 1580 1250 1580 1280 {lab=supply_good}
N 1580 1280 1580 1310 {lab=supply_good}
N 1580 1280 1640 1280 {lab=supply_good}
N 1580 1340 1580 1370 {lab=vss}
N 1580 1370 1580 1560 {lab=vss}
N 200 1640 200 1670 {lab=iref}
N 200 1730 200 1760 {lab=vss}
N 400 1640 400 1670 {lab=ifs}
N 400 1730 400 1760 {lab=vss}
N 600 1640 600 1670 {lab=window}
N 600 1730 600 1760 {lab=vss}
N 800 1640 800 1670 {lab=correction}
N 800 1730 800 1760 {lab=vss}
N 1000 1640 1000 1670 {lab=cascode}
N 1000 1730 1000 1760 {lab=vss}
N 1200 1640 1200 1670 {lab=frequency}
N 1200 1730 1200 1760 {lab=vss}
N 1400 1640 1400 1670 {lab=ib2_cascode}
N 1400 1730 1400 1760 {lab=vss}
N 1600 1640 1600 1670 {lab=reference_level}
N 1600 1730 1600 1760 {lab=vss}
N 1800 1640 1800 1670 {lab=setting_level}
N 1800 1730 1800 1760 {lab=vss}
N 2000 1640 2000 1670 {lab=ready_b}
N 2000 1730 2000 1760 {lab=vss}
N 2200 1640 2200 1670 {lab=supply_tap}
N 2200 1730 2200 1760 {lab=vss}
N 2400 1640 2400 1670 {lab=supply_level}
N 2400 1730 2400 1760 {lab=vss}
N 2600 1640 2600 1670 {lab=supply_tail}
N 2600 1730 2600 1760 {lab=vss}
N 2800 1640 2800 1670 {lab=ready}
N 2800 1730 2800 1760 {lab=vss}
N 3000 1640 3000 1670 {lab=ready_late}
N 3000 1730 3000 1760 {lab=vss}
N 120 1760 3000 1760 {lab=vss}
N 3200 1640 3200 1670 {lab=supply_low}
N 3200 1730 3200 1760 {lab=vss}
N 3000 1760 3200 1760 {lab=vss}
N 3400 1640 3400 1670 {lab=supply_good}
N 3400 1730 3400 1760 {lab=vss}
N 3200 1760 3400 1760 {lab=vss}
N 4060 -450 4060 -500 {lab=vdd}
N 4060 -420 4060 -450 {lab=vdd}
N 4000 -420 4020 -420 {lab=frequency_filtered}
N 4060 -390 4060 120 {lab=ib3_copy}
N 4060 120 4060 150 {lab=ib3_copy}
N 4000 120 4060 120 {lab=ib3_copy}
N 4000 120 4000 180 {lab=ib3_copy}
N 4000 180 4020 180 {lab=ib3_copy}
N 4060 120 4200 120 {lab=ib3_copy}
N 4200 120 4200 180 {lab=ib3_copy}
N 4200 180 4220 180 {lab=ib3_copy}
N 4060 180 4060 210 {lab=vss}
N 4060 210 4060 260 {lab=vss}
N 4260 180 4260 210 {lab=vss}
N 4260 210 4260 260 {lab=vss}
N 4260 0 4260 150 {lab=ib2}
C {devices/iopin.sym} -100 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 280 60 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=ifs}
C {devices/ipin.sym} 1220 60 0 0 {name=p5 lab=vref}
C {devices/opin.sym} 2440 -160 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} 3560 -300 0 0 {name=p7 lab=ib3}
C {devices/opin.sym} 3460 780 0 0 {name=p8 lab=bias_ok}
C {devices/iopin.sym} 640 40 0 0 {name=p9 lab=nb1}
C {devices/iopin.sym} 860 40 0 0 {name=p10 lab=nb2}
C {devices/iopin.sym} 1080 40 0 0 {name=p11 lab=nb3}
C {devices/opin.sym} 3840 -300 0 0 {name=p12 lab=i0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 180 0 0 {name=M1 W=16 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 180 0 0 {name=M2 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 180 0 0 {name=M3 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 180 0 0 {name=M4 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 180 0 0 {name=M5 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 180 0 0 {name=M6 W=18 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -420 0 0 {name=M7 W=10 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 60 0 0 {name=M8 W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1340 180 2 0 {name=R1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -420 0 0 {name=M9 W=20 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=M10 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3740 -420 0 0 {name=M38 W=40 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1980 -270 0 0 {name=R2 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -350 2 1 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -420 0 0 {name=M11 W=50 L=8 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -250 0 1 {name=M12 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 180 0 0 {name=M13 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -420 0 0 {name=M14 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2720 -230 0 0 {name=R3 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -310 2 1 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 180 0 0 {name=M15 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -420 0 0 {name=M16 W=32 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3160 -270 0 0 {name=R4 W=0.35 L=103 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -350 2 1 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -420 0 0 {name=M17 W=13 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 680 0 0 {name=M18 W=10 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 120 1480 2 0 {name=R5 W=0.35 L=185 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 680 0 0 {name=M19 W=32 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1480 0 0 {name=M20 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 680 2 1 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 780 2 1 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 880 2 1 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 980 2 1 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 1080 2 1 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 1180 2 1 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 1280 2 1 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 1380 2 1 {name=R13 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 1480 2 1 {name=R14 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1480 0 0 {name=M27 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1130 0 0 {name=M28 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1130 0 1 {name=M29 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 680 0 1 {name=M30 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 680 0 0 {name=M31 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 680 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 680 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 680 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1240 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1360 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1480 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 680 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 880 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 680 0 0 {name=M34 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 680 0 0 {name=M36 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 880 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 200 1700 0 0 {name=C4 m=1 value=3f}
C {devices/capa.sym} 400 1700 0 0 {name=C5 m=1 value=3f}
C {devices/capa.sym} 600 1700 0 0 {name=C6 m=1 value=2f}
C {devices/capa.sym} 800 1700 0 0 {name=C7 m=1 value=2f}
C {devices/capa.sym} 1000 1700 0 0 {name=C8 m=1 value=2f}
C {devices/capa.sym} 1200 1700 0 0 {name=C9 m=1 value=2f}
C {devices/capa.sym} 1400 1700 0 0 {name=C10 m=1 value=2f}
C {devices/capa.sym} 1600 1700 0 0 {name=C11 m=1 value=2f}
C {devices/capa.sym} 1800 1700 0 0 {name=C12 m=1 value=2f}
C {devices/capa.sym} 2000 1700 0 0 {name=C13 m=1 value=2f}
C {devices/capa.sym} 2200 1700 0 0 {name=C14 m=1 value=2f}
C {devices/capa.sym} 2400 1700 0 0 {name=C15 m=1 value=2f}
C {devices/capa.sym} 2600 1700 0 0 {name=C16 m=1 value=1f}
C {devices/capa.sym} 2800 1700 0 0 {name=C17 m=1 value=1f}
C {devices/capa.sym} 3000 1700 0 0 {name=C18 m=1 value=1f}
C {devices/lab_wire.sym} 1430 -340 0 0 {name=l1 lab=correction}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 1340 120 0 0 {name=l3 lab=degeneration}
C {devices/lab_wire.sym} 1700 -260 0 0 {name=l4 lab=window}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l6 lab=vdd}
C {devices/lab_wire.sym} 2240 -390 0 0 {name=l7 lab=window_filtered}
C {devices/lab_wire.sym} 2330 -345 0 0 {name=l8 lab=ib2_cascode}
C {devices/lab_wire.sym} 2520 -250 0 0 {name=l9 lab=cascode_filtered}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 2660 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_wire.sym} 2800 -280 0 0 {name=l12 lab=cascode_filtered}
C {devices/lab_pin.sym} 2960 180 0 0 {name=l13 lab=ifs}
C {devices/lab_wire.sym} 3000 0 0 0 {name=l14 lab=frequency}
C {devices/lab_pin.sym} 3100 -270 0 0 {name=l15 lab=vdd}
C {devices/lab_wire.sym} 3420 -390 0 0 {name=l16 lab=frequency_filtered}
C {devices/lab_pin.sym} 3720 -420 0 0 {name=l17 lab=correction}
C {devices/lab_pin.sym} -100 600 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -100 1560 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 80 680 0 0 {name=l20 lab=window}
C {devices/lab_wire.sym} 120 1000 0 0 {name=l21 lab=reference_level}
C {devices/lab_pin.sym} 380 680 0 0 {name=l22 lab=frequency}
C {devices/lab_wire.sym} 420 1000 0 0 {name=l23 lab=setting_level}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l24 lab=iref}
C {devices/lab_pin.sym} 760 730 0 1 {name=l25 lab=supply_1}
C {devices/lab_pin.sym} 760 830 0 1 {name=l26 lab=supply_2}
C {devices/lab_pin.sym} 760 930 0 1 {name=l27 lab=supply_3}
C {devices/lab_pin.sym} 760 1030 0 1 {name=l28 lab=supply_4}
C {devices/lab_wire.sym} 900 1130 0 0 {name=l29 lab=supply_tap}
C {devices/lab_pin.sym} 760 1230 0 1 {name=l30 lab=supply_5}
C {devices/lab_pin.sym} 760 1330 0 1 {name=l31 lab=supply_6}
C {devices/lab_pin.sym} 760 1430 0 1 {name=l32 lab=supply_7}
C {devices/lab_wire.sym} 1100 900 0 0 {name=l33 lab=supply_mirror}
C {devices/lab_wire.sym} 1340 900 0 0 {name=l34 lab=supply_level}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l35 lab=vref}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l36 lab=vss}
C {devices/lab_wire.sym} 1220 1220 0 0 {name=l37 lab=supply_tail}
C {devices/lab_pin.sym} 1180 1480 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l39 lab=reference_level}
C {devices/lab_pin.sym} 1880 680 0 0 {name=l40 lab=setting_level}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l41 lab=supply_good}
C {devices/lab_wire.sym} 2420 1000 0 0 {name=l42 lab=ready_b}
C {devices/lab_pin.sym} 2380 1240 0 0 {name=l43 lab=reference_level}
C {devices/lab_pin.sym} 2520 1240 0 1 {name=l44 lab=vss}
C {devices/lab_wire.sym} 2420 1300 0 0 {name=l45 lab=ready_series}
C {devices/lab_pin.sym} 2380 1360 0 0 {name=l46 lab=setting_level}
C {devices/lab_pin.sym} 2520 1360 0 1 {name=l47 lab=vss}
C {devices/lab_wire.sym} 2420 1420 0 0 {name=l48 lab=ready_supply}
C {devices/lab_pin.sym} 2380 1480 0 0 {name=l49 lab=supply_good}
C {devices/lab_wire.sym} 2850 780 0 0 {name=l50 lab=ready}
C {devices/lab_wire.sym} 3150 780 0 0 {name=l51 lab=ready_late}
C {devices/lab_pin.sym} 200 1640 0 0 {name=l52 lab=iref}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l53 lab=ifs}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l54 lab=window}
C {devices/lab_pin.sym} 800 1640 0 0 {name=l55 lab=correction}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l56 lab=cascode}
C {devices/lab_pin.sym} 1200 1640 0 0 {name=l57 lab=frequency}
C {devices/lab_pin.sym} 1400 1640 0 0 {name=l58 lab=ib2_cascode}
C {devices/lab_pin.sym} 1600 1640 0 0 {name=l59 lab=reference_level}
C {devices/lab_pin.sym} 1800 1640 0 0 {name=l60 lab=setting_level}
C {devices/lab_pin.sym} 2000 1640 0 0 {name=l61 lab=ready_b}
C {devices/lab_pin.sym} 2200 1640 0 0 {name=l62 lab=supply_tap}
C {devices/lab_pin.sym} 2400 1640 0 0 {name=l63 lab=supply_level}
C {devices/lab_pin.sym} 2600 1640 0 0 {name=l64 lab=supply_tail}
C {devices/lab_pin.sym} 2800 1640 0 0 {name=l65 lab=ready}
C {devices/lab_pin.sym} 3000 1640 0 0 {name=l66 lab=ready_late}
C {devices/lab_pin.sym} 120 1760 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 -420 0 0 {name=M39 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 180 0 0 {name=M40 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 180 0 0 {name=M41 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4000 -420 0 0 {name=l68 lab=frequency_filtered}
C {devices/lab_pin.sym} 4260 0 0 1 {name=l69 lab=ib2}
C {devices/lab_wire.sym} 4130 120 0 0 {name=l70 lab=ib3_copy}
C {sky130_fd_pr/pfet_01v8.sym} 960 680 0 1 {name=M42 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 840 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 960 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l71 lab=supply_low}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l73 lab=supply_low}
C {devices/capa.sym} 3200 1700 0 0 {name=C19 m=1 value=2f}
C {devices/lab_pin.sym} 3200 1640 0 0 {name=l72 lab=supply_low}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1220 0 0 {name=M45 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1340 0 0 {name=M46 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1280 0 0 {name=l74 lab=supply_low}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1640 1280 0 1 {name=l76 lab=supply_good}
C {devices/capa.sym} 3400 1700 0 0 {name=C20 m=1 value=2f}
C {devices/lab_pin.sym} 3400 1640 0 0 {name=l77 lab=supply_good}
C {devices/lab_wire.sym} 2560 -300 0 0 {name=l78 lab=cascode}
