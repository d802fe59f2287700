.include $ROOT/spice/pwm_mod.spice

* supply and references ramp in 1 us through their source impedances
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k

* the whole macro at the nominal setting, the follower's input stepped through the five control points
vcontrol control_source 0 dc {level_1} pwl(0 0 1u {level_1} 16u {level_1} 16.05u {level_2}
+ 22u {level_2} 22.05u {level_3} 28u {level_3} 28.05u {level_4} 34u {level_4} 34.05u {level_5})
rcontrol control_source ea_inp 1k
xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 40u 0 2n
wrdata macro.txt v(pwm) v(clk) v(ea_inp)
.endc
