* IB2 and the pedestal held at their levels in the sawtooth run
vib2 ib2 0 {ib2_level}
vpedestal v0 0 {v0_level}
xnb1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnb2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnb3 nb3 nb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* the integrator steers IB3 into the ramp as during the rise, and the ramp is held at mid-window
* through a noiseless 1 kohm, far below the integrator's output resistance, so that the ramp's
* noise voltage is the delivered current's noise times 1 kohm
xintegrator vdd 0 ramp_state reset_state ib3 ramp v0 nb1 integrator_alone
vramp_state ramp_state 0 0
vreset_state reset_state 0 {vdd}
vsense sense_level 0 dc {v0_level + window/2} ac 1
rsense ramp sense_level 1k noisy=0

.control
set num_threads=1
option numdgt=9
op
let sense_current = (v(ramp) - v(sense_level))/1k
print sense_current

noise v(ramp) vsense dec 20 1k 10g 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ib3_noise.txt onoise_spectrum inoise_spectrum
.endc
