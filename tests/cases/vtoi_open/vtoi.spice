* a cut-down vtoi for the loop-breaking test, with one amplifier gate on sense
.subckt vtoi vdd vss vin vref iout
XM1 n1 vin tail vss sky130_fd_pr__nfet_01v8 L=1 W=4
XM2 gate sense tail vss sky130_fd_pr__nfet_01v8
+ L=1 W=4
XM3 iout gate sense vss sky130_fd_pr__nfet_01v8 L=1 W=10
R1 sense vss sky130_fd_pr__res_high_po L=60
.ends
