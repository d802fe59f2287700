pwm_mod power-up in four orders of vdd, vref and vfs
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* each supply or input ramps in 10 us after its own delay
.param supply_delay=0 reference_delay=0 setting_delay=0
vsupply vdd 0 pwl(0 0 {supply_delay} 0 {supply_delay + 10u} {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 {reference_delay} 0 {reference_delay + 10u} 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 {setting_delay} 0 {setting_delay + 10u} 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 0.50
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

* cycles are counted from 20 us to 30 us after the last start, in four orders
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
alterparam supply_delay=0
alterparam reference_delay=0
alterparam setting_delay=0
reset
tran 1n 31u 0 5n
wrdata startup_together.txt v(clk) v(pwm) v(vdd) v(vref) v(vfs) v(xmacro.bias_ok)

alterparam supply_delay=0
alterparam reference_delay=20u
alterparam setting_delay=0
reset
tran 1n 51u 0 5n
wrdata startup_reference_late.txt v(clk) v(pwm) v(vdd) v(vref) v(vfs) v(xmacro.bias_ok)

alterparam supply_delay=20u
alterparam reference_delay=0
alterparam setting_delay=0
reset
tran 1n 51u 0 5n
wrdata startup_reference_first.txt v(clk) v(pwm) v(vdd) v(vref) v(vfs) v(xmacro.bias_ok)

alterparam supply_delay=0
alterparam reference_delay=0
alterparam setting_delay=20u
reset
tran 1n 51u 0 5n
wrdata startup_setting_late.txt v(clk) v(pwm) v(vdd) v(vref) v(vfs) v(xmacro.bias_ok)
.endc
.end
