sawtooth frequency against IB3 over the frequency-setting range
.include $ROOT/benches/loads.spice
* KLU takes about a tenth off these long runs. trtol=1 lets the step shrink at the trip and the
* reset, so that the step can be 2 ns over the ramp.
.options klu trtol=1

.param setting=0.40
vsupply vdd 0 pwl(0 0 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u {setting})
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u 0.50)
rcontrol control_source ea_inp 1k

* the macro's blocks, with IB3 taken through an ammeter
xreference vdd 0 vref vref iref vtoi
xfrequency vdd 0 vfs vref ifs vtoi
xbias vdd 0 iref ifs vref ib2 ib3_bank bias_ok nb1 nb2 nb3 v0 bias_bank
vib3 ib3_bank ib3 0
xsawtooth vdd 0 ib2 ib3 nb1 bias_ok ramp v0 clk threshold sawtooth
xerror vdd 0 ea_inp ea_out ea_out nb2 error_amp
xcomparator vdd 0 ea_out ramp nb3 bias_ok clk pwm pwm_comp
cwire_ramp ramp 0 20f
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

* each run holds six periods of the slowest corner after the bias is up at 6 us,
* and the sweep goes below 0.07 V so that ff_hot passes 250 kHz
* The step is at most 2 ns with trtol=1. At ff_hot every setting's frequency then lies within 0.03%
* of that with a step of 0.5 ns and the default trtol. With the default trtol, 2 ns ran the highest
* setting 0.5% fast, and a step that grew with the period ran the lowest settings up to 0.6% fast.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) i(vib3)
foreach vfs 0.06 0.07 0.10 0.15 0.25 0.35 0.45 0.55 0.60
  alterparam setting=$vfs
  reset
  let stop = 6e-6 + 6 * 0.4 / (0.77e6 * $vfs)
  tran 2n $&stop 0 2n
  wrdata ftrack_{$vfs}.txt v(clk) i(vib3)
end
.endc
.end
