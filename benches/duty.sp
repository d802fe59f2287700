pwm_mod duty cycle over the control range at the nominal setting
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* control steps of 50 mV from below v0 to above VH, each held 6 us, the first until the bias is up at ss_cold
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u 0.20
+ 16u 0.20 16.05u 0.25 22u 0.25 22.05u 0.30 28u 0.30 28.05u 0.35 34u 0.35 34.05u 0.40
+ 40u 0.40 40.05u 0.45 46u 0.45 46.05u 0.50 52u 0.50 52.05u 0.55 58u 0.55 58.05u 0.60
+ 64u 0.60 64.05u 0.65 70u 0.65 70.05u 0.70 76u 0.70 76.05u 0.75 82u 0.75 82.05u 0.80
+ 88u 0.80 88.05u 0.85)
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 94u 0 2n
wrdata duty.txt v(pwm) v(ea_inp)
.endc
.end
