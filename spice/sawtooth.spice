* sawtooth core of the PWM modulator

.subckt sawtooth vdd vss ib2 ib3 nbias bias_ok ramp v0 clk threshold

* integrator and Schmitt trigger
xintegrator vdd vss reset resetb ib3 ramp v0 nbias integrator
xschmitt vdd vss ramp v0 ib2 nbias trip tripb threshold schmitt

* ramp capacitor, 5 pF in four units
xramp_1 ramp v0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xramp_2 ramp v0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xramp_3 ramp v0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xramp_4 ramp v0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* reset switch, plate to plate
xswitch ramp reset v0 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
* 4.5/0.15: about 1 mA peak and a time constant of 1.0 to 1.5 ns with 5 pF
xdummy ramp resetb ramp vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* The half-size dummy takes back the channel charge that the switch leaves on the ramp at release.
* Without it the ramp restarted about 1.3 mV below v0 at tt.

* minimum hold: the hold node charges through an RC once the trip ends
xhold_switch hold_source trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_resistor hold_source hold vss sky130_fd_pr__res_high_po w=0.35 l=26
* 0.35/26: about 26 kohm
xhold_clear hold trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 7 x 7: about 100 fF, so the RC crosses half the supply in about 2 ns at any vdd and the
* switch stays on more than four time constants after the ramp passes VL

* reset request, held on while bias_ok is low
xrequest_p1 request hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_p2 request bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_n1 request hold request_series vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequest_n2 request_series bias_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch driver
xresetb_p resetb request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetb_n resetb request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n reset resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clk output, high during retrace
xclk_p clk resetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_n clk resetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pedestal: R0 carries IB2, IB3 and the pedestal share of the correction, decoupled to vss
xpedestal v0 vss vss sky130_fd_pr__res_high_po w=2.85 l=34.0
xdecouple_1 v0 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdecouple_2 v0 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdecouple_3 v0 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdecouple_4 v0 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85


.ends
