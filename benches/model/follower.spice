* error amplifier as a follower, loaded by the comparator input with the ramp at the pedestal
vcontrol control_source 0 0.50
rcontrol control_source ea_inp 1k noisy=0
xerror vdd 0 ea_inp ea_out ea_out nb2 error_amp
cwire_ea_out ea_out 0 15f
vramp ramp_source 0 {v0_level}
rramp ramp_source ramp 1k
vclk clk 0 0
xcomparator vdd 0 ea_out ramp nb3 bias_ok clk pwm pwm_comp
xpwm_load load_vdd 0 pwm next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vcontrol 0.20 0.80 0.005
wrdata follower.txt v(ea_out)
.endc
