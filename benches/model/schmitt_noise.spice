* IB3 returns into the pedestal, as it does through the integrator and the switch
vib3 ib3 v0 {ib3_level - v0_level}
xnb2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnb3 nb3 nb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Schmitt trigger with IB2 held in R2 as during the ramp; the ramp rides on v0 as it does across C,
* and is the noise input
xschmitt vdd 0 ramp v0 ib2 nb1 trip tripb threshold ramp_state reset_state schmitt_held
vramp_state ramp_state 0 0
vreset_state reset_state 0 {vdd}
vramp ramp v0 dc {window} ac 1
cwire_ramp ramp 0 20f
xclk_load load_vdd 0 trip next_stage

.control
set num_threads=1
option numdgt=9
op
let supply_half = v(vdd)/2
set half = "$&supply_half"
let low = v(threshold) - v(v0) - 0.05
let high = v(threshold) - v(v0) + 0.05

* OTA1's decision node is brought to mid-supply, first coarsely, then within 10 uV
dc vramp $&low $&high 1m
meas dc coarse when v(xschmitt.decision)=$half cross=1
let low = coarse - 2m
let high = coarse + 2m
dc vramp $&low $&high 10u
meas dc fine when v(xschmitt.decision)=$half cross=1
alter vramp dc = $&fine
op
print v(xschmitt.decision) v(threshold) v(v0)

noise v(xschmitt.decision) vramp dec 20 1k 10g 1
print all
setplot previous
set wr_singlescale
set wr_vecnames
wrdata schmitt_noise.txt onoise_spectrum inoise_spectrum
.endc
