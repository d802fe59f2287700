* @name@ fields are filled in by benches/model.py for each frequency setting
* the sawtooth takes IB2 and IB3 through ammeters
vib2 ib2 ib2_in 0
vib3 ib3 ib3_in 0
xsawtooth vdd 0 ib2_in ib3_in nb1 bias_ok ramp v0 clk threshold sawtooth
cwire_ramp ramp 0 20f
xclk_load load_vdd 0 clk next_stage

* the comparator loads the ramp as in pwm_mod, its other input at mid-window
vcontrol control_source 0 pwl(0 0 1u 0.50)
rcontrol control_source control 1k
xcomparator vdd 0 control ramp nb3 bias_ok clk pwm pwm_comp
xpwm_load load_vdd 0 pwm next_stage
xnb2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.save v(ramp) v(v0) v(threshold) v(clk) i(vib2) i(vib3) v(ib2) v(ib3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.5n @stop@ 0 1n
wrdata @table@ v(ramp) v(v0) v(threshold) v(clk) i(vib2) i(vib3) v(ib2) v(ib3)
.endc
