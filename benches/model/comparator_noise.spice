* error amplifier as a follower at mid-window ahead of the comparator, whose ramp input is the
* noise input; the bench's own source resistors are noiseless, so that only the macro's noise counts
vcontrol control_source 0 0.50
rcontrol control_source ea_inp 1k noisy=0
xerror vdd 0 ea_inp ea_out ea_out nb2 error_amp
cwire_ea_out ea_out 0 15f
vramp ramp_source 0 dc {v0_level} ac 1
rramp ramp_source ramp 1k noisy=0
cwire_ramp ramp 0 20f
vclk clk 0 0
xcomparator vdd 0 ea_out ramp nb3 bias_ok clk pwm pwm_comp
xpwm_load load_vdd 0 pwm next_stage

.control
set num_threads=1
option numdgt=9
op
let supply_half = v(vdd)/2
set half = "$&supply_half"

* the comparator's decision node is brought to mid-supply, first coarsely, then within 10 uV
dc vramp 0.2 0.8 2m
meas dc coarse when v(xcomparator.decision)=$half cross=1
let low = coarse - 2m
let high = coarse + 2m
dc vramp $&low $&high 10u
meas dc fine when v(xcomparator.decision)=$half cross=1
alter vramp dc = $&fine
op
print v(xcomparator.decision) v(ea_out) v(ramp)

noise v(xcomparator.decision) vramp dec 20 1k 10g 1
print all
setplot previous
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
