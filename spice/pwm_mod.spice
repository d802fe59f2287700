* pwm_mod: the PWM modulator macro

.subckt pwm_mod vdd vss vref vfs ea_inp ea_inn ea_out pwm clk

* voltage to current
xreference vdd vss vref vref iref vtoi
xfrequency vdd vss vfs vref ifs vtoi

* bias bank
xbias vdd vss iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 v0 bias_bank

* sawtooth core
xsawtooth vdd vss ib2 ib3 nb1 bias_ok ramp v0 clk threshold sawtooth

* error amplifier and comparator
xerror vdd vss ea_inp ea_inn ea_out nb2 error_amp
xcomparator vdd vss ea_out ramp nb3 bias_ok clk pwm pwm_comp

* wire load estimates between blocks
cwire_ramp ramp vss 20f
cwire_ea_out ea_out vss 15f
cwire_ib2 ib2 vss 10f
cwire_ib3 ib3 vss 10f
cwire_bias_ok bias_ok vss 10f
cwire_nb1 nb1 vss 5f
cwire_nb2 nb2 vss 5f
cwire_nb3 nb3 vss 5f

.ends
