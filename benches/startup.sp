pwm_mod power-up in four orders of vdd, vref and vfs
.include $ROOT/spice/sawtooth.spice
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

* cycles are counted from 20 us to 30 us after the last start
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach order together reference_late reference_first setting_late
  alterparam supply_delay=0
  alterparam reference_delay=0
  alterparam setting_delay=0
  let stop = 30u
  if $order eq reference_late
    alterparam reference_delay=20u
    let stop = 50u
  end
  if $order eq reference_first
    alterparam supply_delay=20u
    let stop = 50u
  end
  if $order eq setting_late
    alterparam setting_delay=20u
    let stop = 50u
  end
  reset
  tran 1n $&stop 0 5n
  wrdata startup_{$order}.txt v(clk) v(pwm) v(vdd) v(vref) v(vfs) v(xmacro.bias_ok)
end
.endc
.end
