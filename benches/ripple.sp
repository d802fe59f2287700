pwm_mod duty cycle with 50 mVpp at 20 MHz on vdd, cycle by cycle against a clean run
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* the ripple's phase is stepped because the ramp runs at nearly 1/20 of 20 MHz
.param amplitude=0.025 phase=0
.param low=0.30 middle=0.50 high=0.70
vsupply vdd_clean 0 pwl(0 0 1u {vdd})
vripple vdd vdd_clean sin(0 {amplitude} 20e6 0 0 {phase})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u {low} 16u {low} 16.05u {middle} 24u {middle} 24.05u {high})
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* control levels at 10, 50 and 90% of the window found at this corner
alterparam amplitude=0
reset
tran 0.5n 10u 0 1n
meas tran pedestal avg v(xmacro.v0) from=7u to=10u
meas tran top max v(xmacro.ramp) from=7u to=10u
let window = top - pedestal
let level = pedestal + 0.1*window
alterparam low=$&level
let level = pedestal + 0.5*window
alterparam middle=$&level
let level = pedestal + 0.9*window
alterparam high=$&level

* The step is held to 0.5 ns, because at 1 ns the clean run's own cycles spread by 0.34% of
* duty at ff_hot, which the comparison takes for the ripple's effect.
alterparam amplitude=0
reset
tran 0.5n 32u 0 0.5n
wrdata ripple_clean.txt v(pwm) v(clk) v(ea_inp)
foreach phase 0 90 180 270
  alterparam amplitude=0.025
  alterparam phase=$phase
  reset
  tran 0.5n 32u 0 0.5n
  wrdata ripple_{$phase}.txt v(pwm) v(clk) v(ea_inp) v(ea_out) v(xmacro.v0) v(xmacro.threshold)
end
.endc
.end
