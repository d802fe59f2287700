* @name@ fields are filled in by benches/model.py from the sawtooth and follower runs
xnb2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ea_out held at one control point's level through the follower's wire
vlevel level_source 0 @level@
rlevel level_source level 1k
cwire_level level 0 15f

* a ramp and clk with the slope and timing of the sawtooth at this corner, each through 1 kohm
vramp ramp_source 0 dc @v0@ pwl(@ramp_points@)
rramp ramp_source ramp 1k
cwire_ramp ramp 0 20f
vclk clk_source 0 dc 0 pwl(@clk_points@)
rclk clk_source clk 1k

xcomparator vdd 0 level ramp nb3 bias_ok clk pwm pwm_comp
xpwm_load load_vdd 0 pwm next_stage

.save v(ramp) v(level) v(clk) v(pwm) v(xcomparator.decision)

* The static trip point comes from a dc sweep of the ramp with clk low, read at the decision node,
* because pwm comes from a latch whose state a dc sweep leaves undefined. The delays come from the transient.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vramp @sweep_low@ @sweep_high@ 0.1m
wrdata comparator_dc.txt v(xcomparator.decision) v(level)
tran 0.2n @stop@ 0 0.5n
wrdata comparator_tran.txt v(ramp) v(level) v(clk) v(pwm)
.endc
