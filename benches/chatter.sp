pwm_mod with a square wave coupled into ea_out, at 30, 50 and 70% duty
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* The disturbance runs at 3.7 MHz, unrelated to the switching, so that its edges fall at every phase
* of the ramp over a level. Its spikes on ea_out, about 0.4 V peak to peak at tt, decay within a few
* nanoseconds as the follower restores ea_out. With 15 fF instead of 40 fF the plain comparator's delay
* filtered every one out, and with 40 fF it made two pulses in some cycles at every level.
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u 0.40 16u 0.40 16.05u 0.50 26u 0.50 26.05u 0.60)
rcontrol control_source ea_inp 1k
vdisturbance disturbance_source 0 pulse(0 {vdd} 0.3u 2n 2n 133n 270.27n)
rdisturbance disturbance_source disturbance 1k
cdisturbance disturbance ea_out 40f

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(pwm) v(clk) v(control_source)
tran 1n 36u 0 2n
wrdata chatter.txt v(pwm) v(clk) v(control_source)
.endc
.end
