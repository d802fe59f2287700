pwm_mod supply current at mid-window
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* the next-stage loads have a supply of their own, so vsupply carries the macro alone
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u 0.50)
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Gear integration is used, because the trapezoidal rule rings the ideal supply against the
* decoupling capacitors from one step to the next after each reset.
option method=gear
tran 1n 14u 0 2n
wrdata idd.txt v(clk) i(vsupply)
.endc
.end
