error amplifier as a unity-gain follower, loop broken for ac at the 10%, 50% and 90% duty points
.include $ROOT/benches/loads.spice

* supply and bias
vsupply vdd 0 {vdd}
vreference reference_source 0 0.60
rreference reference_source vref 1k
vsetting setting_source 0 0.40
rsetting setting_source vfs 1k
xreference vdd 0 vref vref iref vtoi
xfrequency vdd 0 vfs vref ifs vtoi
xbias vdd 0 iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 pedestal bias_bank

* sawtooth stand-in loads on the bias lines
rib2 ib2 0 5k
rib3 ib3 0 100k
ri0 pedestal 0 3.7k
xnb1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cwire_nb1 nb1 0 5f

* amplifier under test
vcontrol control_source 0 0.50
rcontrol control_source ea_inp 1k
xerror vdd 0 ea_inp ea_inn ea_out nb2 error_amp
cwire_nb2 nb2 0 5f

* comparator as the load of ea_out, ramp held at the pedestal, outside the reset
vramp ramp_source 0 0.25
rramp ramp_source ramp 1k
vclk clk 0 0
xcomparator vdd 0 ea_out ramp nb3 bias_ok clk pwm pwm_comp
xpwm_load vdd 0 pwm next_stage
cwire_ea_out ea_out 0 15f
cwire_nb3 nb3 0 5f

* loop break
lbreak ea_out ea_inn 1g
cbreak ea_inn loop_source 1
vloop loop_source 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach level 0.30 0.50 0.70
  alter vcontrol dc=$level
  ac dec 20 1 1g
  let loop = -v(ea_out)/v(ea_inn)
  wrdata ea_loop_{$level}.txt loop
  destroy
end
.endc
.end
