pwm_mod frequency over supply and temperature at the corner's process
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice

.param supply=1.8
vsupply vdd 0 pwl(0 0 1u {supply})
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

* the 1.8 V, 27 C run comes first and is the reference
* 16 us holds three whole cycles after 10 us at ss, -40 C, 1.62 V, near 750 kHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach temperature 27 -40 125
  foreach level 1.8 1.62 1.98
    alterparam supply=$level
    reset
    option temp=$temperature
    tran 1n 16u 0 2n
    wrdata fstab_{$level}_{$temperature}.txt v(clk)
  end
end
.endc
.end
