pwm_mod 20 MHz supply ripple at VH and v0, each block on a supply of its own
* Run by hand in a ripple run folder, whose header, netlists and loads it takes from run.sp, with
* SPICE_USERINIT_DIR on the configuration's spice folder under build/signoff:
*   sed '/^\.param amplitude/,$d' run.sp > header.spice
*   ngspice -b ROOT/benches/vh_supply_ac.sp, with ROOT the project's root
.include header.spice

* inputs as in the ripple bench, the control at mid-window
vload load_vdd 0 {vdd}
vreference_source reference_source 0 0.60
rreference reference_source vref 1k
vsetting_source setting_source 0 0.40
rsetting setting_source vfs 1k
vcontrol_source control_source 0 0.50
rcontrol control_source ea_inp 1k

* one supply a block
vreference_supply reference_supply 0 dc {vdd} ac 0
vfrequency_supply frequency_supply 0 dc {vdd} ac 0
vbias_supply bias_supply 0 dc {vdd} ac 0
vcore_supply core_supply 0 dc {vdd} ac 0
verror_supply error_supply 0 dc {vdd} ac 0
vcomparator_supply comparator_supply 0 dc {vdd} ac 0

* pwm_mod with its blocks taken apart
xreference reference_supply 0 vref vref iref vtoi
xfrequency frequency_supply 0 vfs vref ifs vtoi
xbias bias_supply 0 iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 v0 bias_bank
xsawtooth core_supply 0 ib2 ib3 nb1 bias_ok ramp v0 clk threshold sawtooth
xerror error_supply 0 ea_inp ea_out ea_out nb2 error_amp
xcomparator comparator_supply 0 ea_out ramp nb3 bias_ok clk pwm pwm_comp
cwire_ramp ramp 0 20f
cwire_ea_out ea_out 0 15f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_bias_ok bias_ok 0 10f
cwire_nb1 nb1 0 5f
cwire_nb2 nb2 0 5f
cwire_nb3 nb3 0 5f
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

* The ramp is held below VL through an inductor that is open at 20 MHz, so that OTA1 sits
* saturated as it does over most of the ramp and the ramp still follows v0 through C.
lhold ramp ramp_hold 1
vhold ramp_hold 0 0.30

.control
set num_threads=1
op
print v(threshold) v(v0) v(ib2) v(clk) v(bias_ok)

* shares of 25 mV peak on each supply alone, then on all together
foreach block reference frequency bias core error comparator
  alter v{$block}_supply acmag=1
  ac lin 1 20e6 20e6
  let vh_mv = abs(v(threshold)) * 25
  let v0_mv = abs(v(v0)) * 25
  let phase_deg = cph(v(threshold)) * 180 / pi
  echo "$block vh_mv = $&vh_mv v0_mv = $&v0_mv phase_deg = $&phase_deg"
  alter v{$block}_supply acmag=0
end
foreach block reference frequency bias core error comparator
  alter v{$block}_supply acmag=1
end
ac lin 1 20e6 20e6
let vh_mv = abs(v(threshold)) * 25
let v0_mv = abs(v(v0)) * 25
echo "all vh_mv = $&vh_mv v0_mv = $&v0_mv"
.endc
.end
