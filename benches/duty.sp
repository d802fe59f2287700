pwm_mod duty cycle over the control range at the nominal setting
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

* Control steps of 50 mV from below v0 to above VH, with 5 mV steps just above v0 where the minimum
* on-time and any skipped pulse show. The first level holds until 12 us, after the bias and the window
* have settled at ss_cold. Each level holds for the follower's settling and 5.5 periods measured at
* the corner, so that every level judges four whole cycles.
.param hold=8u
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0.20 {12u+hold} 0.20 {12u+hold+50n} 0.250
+ {12u+2*hold} 0.250 {12u+2*hold+50n} 0.255 {12u+3*hold} 0.255 {12u+3*hold+50n} 0.260
+ {12u+4*hold} 0.260 {12u+4*hold+50n} 0.265 {12u+5*hold} 0.265 {12u+5*hold+50n} 0.270
+ {12u+6*hold} 0.270 {12u+6*hold+50n} 0.275 {12u+7*hold} 0.275 {12u+7*hold+50n} 0.280
+ {12u+8*hold} 0.280 {12u+8*hold+50n} 0.285 {12u+9*hold} 0.285 {12u+9*hold+50n} 0.290
+ {12u+10*hold} 0.290 {12u+10*hold+50n} 0.295 {12u+11*hold} 0.295 {12u+11*hold+50n} 0.300
+ {12u+12*hold} 0.300 {12u+12*hold+50n} 0.350 {12u+13*hold} 0.350 {12u+13*hold+50n} 0.400
+ {12u+14*hold} 0.400 {12u+14*hold+50n} 0.450 {12u+15*hold} 0.450 {12u+15*hold+50n} 0.500
+ {12u+16*hold} 0.500 {12u+16*hold+50n} 0.550 {12u+17*hold} 0.550 {12u+17*hold+50n} 0.600
+ {12u+18*hold} 0.600 {12u+18*hold+50n} 0.650 {12u+19*hold} 0.650 {12u+19*hold+50n} 0.700
+ {12u+20*hold} 0.700 {12u+20*hold+50n} 0.750 {12u+21*hold} 0.750 {12u+21*hold+50n} 0.800
+ {12u+22*hold} 0.800 {12u+22*hold+50n} 0.850)
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* period at the corner, over two cycles after the bias is up
save v(clk)
tran 1n 12u 0 2n
meas tran two_periods trig v(clk) val=0.8 td=7u rise=1 targ v(clk) val=0.8 td=7u rise=3
let level_hold = 1.5u + 5.5*two_periods/2
alterparam hold=$&level_hold

reset
save v(pwm) v(clk) v(control_source) v(ea_out) v(xmacro.ramp)
let stop = 12u + 23*level_hold
tran 1n $&stop 0 2n
wrdata duty.txt v(pwm) v(clk) v(control_source) v(ea_out) v(xmacro.ramp)
.endc
.end
