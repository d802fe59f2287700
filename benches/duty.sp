pwm_mod duty cycle over the control range at the nominal setting
.include $ROOT/spice/sawtooth.spice
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* control steps of 50 mV from below v0 to above VH, each held 6 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u 0.20
+ 10u 0.20 10.05u 0.25 16u 0.25 16.05u 0.30 22u 0.30 22.05u 0.35 28u 0.35 28.05u 0.40
+ 34u 0.40 34.05u 0.45 40u 0.45 40.05u 0.50 46u 0.50 46.05u 0.55 52u 0.55 52.05u 0.60
+ 58u 0.60 58.05u 0.65 64u 0.65 64.05u 0.70 70u 0.70 70.05u 0.75 76u 0.75 76.05u 0.80
+ 82u 0.80 82.05u 0.85)
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 88u 0 2n
wrdata duty.txt v(pwm) v(ea_inp)
.endc
.end
